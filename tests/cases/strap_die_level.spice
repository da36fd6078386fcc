* die level of the strap-load cases: one drawn cell, amp, and a kit buffer after it
.subckt hasp_lna_die in out vdd vss
xamp in mid vdd vss amp
xbuf out mid vdd vss sg13g2_buf_1
.include hasp_lna_die_loads.spice
.ends hasp_lna_die
