# First DRC runs of the shaper core layout

The pair cut (one row, positions 0 and 1 of both sine cores) matched its netlist in LVS on the first run, but the kit's KLayout deck refused it four times before it was clean. The full array then failed once more.

| rule | seen | cause | fix |
|---|---|---|---|
| M2.d, M3.d, M4.d (minimum area 0.144 um2) | 92 markers in the pair | via stacks had 0.29 um square landing pads (0.084 um2) on the metals between the end layers | every stack pad is 0.4 um square (0.16 um2) |
| CntB.a, CntB.a1, M1.c1 | 16 markers at the guard ring's corners | the four tie strips overlapped at the corners, so their contacts merged into bars and their Metal1 ends fell on contacts | the side strips stop at the top and bottom strips |
| M1.b (space or notch) | 12 markers under the devices | the base riser was 0.3 um wide and the 0.4 um pad of the first base track sat 0.04 um below the base contact, which left a notch on both sides of the riser | the risers are as wide as the pads |
| M1.b | 4 markers at the ring's corners | after the corner fix, the Metal1 of the side strips stopped 0.1 um short of the top and bottom strips | one Metal1 line runs the whole height of each side |
| M4.b | 2 markers in the full array | on the 0.3 um CT1 trunk, the 0.4 um pads of its ladder tap and of its track in the seventh row sat 0.1 um apart, which left a notch between them | every trunk is as wide as its pads |

Note that the rules bite at the stacks and at joins, never on the tracks themselves, so a width that equals the pad's removes both the area and the notch markers.
