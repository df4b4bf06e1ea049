# d_cosim port counts and voided runs

Once luzquad_ctrl gained the trim port, the whole-channel deck still connected only RSTN and REF in and CHOP and CHOPO out. d_cosim runs such an instance (the missing inputs stay 0 in Icarus and the missing outputs are dropped), but it prints `Warning: mismatched XSPICE/co-simulator input counts: 2/5.` and the same for the outputs. signoff takes the warning as an ngspice error, so the supply bench at tt gave no value.

spice/luzquad.spice now connects all five inputs and all 24 outputs of the control logic: the trim port comes out at TRIM_SCK, TRIM_SDI, TRIM_LD and TRIM_SDO, and every code bit goes through a kit buffer and a level shifter to the core. With the inputs first held at VSS, the supply bench at tt read 1.2814 mA, as before. The logic bench connects every port too, and fails on any warning in its ngspice log.
