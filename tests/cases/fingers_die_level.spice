* two-level netlist for the die-level merge: the cell of fingers_schematic.spice placed twice
* under a level with a kit buffer and a wire load
.subckt die g1 g2 d s ibias vss vdd en
xcore1 d g1 s ibias vss cell
xcore2 d g2 s ibias vss cell
xbuf en_in en vdd vss sg13g2_buf_1
.include die_loads.spice
.ends die
