# Span replica centering

At mid index code the sine THD read 0.42 percent against 0.15 percent for the cosine, and a span scan showed the sine minimum at a span 0.14 percent above the replica's. The replica current ISPAN was 0.23 percent short of twice a tap current because the code-current devices of the index DAC (the half-step source into the trimmed reference and the bit sources) worked at different drain voltages. Cascodes on the half-step and bit sources and a longer code-sum mirror removed most of it, and MPSPAN is 0.14 percent wider than twice a tap source to put the optimum at code 16. The sine THD at mid code is now 0.11 percent at 27 C and 0.12 and 0.11 percent at slow_cold and fast_hot. The remaining offset between ISPAN and the taps moves with the corners and is left to the index trim.
