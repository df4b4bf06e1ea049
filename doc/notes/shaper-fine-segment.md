# Fine tap segments of the strings

The quadrature tap block uses 31 short rppd segments, and the first cut sized them from the sheet resistance alone (5 um by 0.51 um for 33 ohm). The span replica then read 34.5 kohm instead of 34.1 kohm, and the quadrature angle sat 2.9 degrees above 90 degrees at mid code with steps of 0.31 degree. At these lengths the two contact heads (about 35 ohm um over the width) are a third of the segment, and the simple estimate missed them. The segments are now 6 um by 0.5 um, 33.3 ohm as simulated, and Iq was reset from the measured angle, which put mid code within 0.04 degree of 90 degrees. Because a third of each fine segment is contact resistance with its own temperature coefficient, every string and the span replica carry the identical fine block, tapped or not.

These 6 um by 0.5 um segments were later replaced by longer units with a smaller contact share, because a third of contact resistance made the codes drift from 27 to 125 C (see the trim code note, and the note on the string width and the flyback for the size that the flyback allows).
