# Extracted shaper core and self-heating

Magic's extraction of the drawn core writes every npn13G2 with its size only, so the kit's default selft=1 turns self-heating on for all 384 devices and for the 84 dummies of the ring. Against the schematic, which sets selft=0, a tester pass took 82 s instead of 51 s, and the kit notes warn that the thermal node stalls at zero current and in the cold.

tools/core_netlist.py takes signoff's extraction, sets selft=0 on every npn13G2 that carries current, and leaves out the dummies, whose every terminal is on VSS. Both configurations simulate that netlist through the cell's `extracted` key, and signoff checks it against the schematic and Magic's capacitance. Because signoff's extraction can't run on a configuration whose `extracted` file does not exist yet, make extracts through layout/extract.toml, which holds only the cell.
