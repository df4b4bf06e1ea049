# Channel error over the mismatch run

`make channel-mismatch` on ddfe2bb ran the whole channel after trim over the 20 mismatch samples at tt. 19 samples read 0.20 to 0.75 % of their own in-phase reading, and sample 18 read 1.12 %, past the specification's 1 %.

The trim of sample 18 is good: in the quadrature bench of the CI run on the same commit its trimmed quadrature error is 0.047 deg and its quasi-static error at the pins 0.076 %. The same sample has the worst untrimmed output offset of the run, 6.66 mV on I (offset_i, limit 10 mV). The channel's error is taken on the means of the outputs, offset included, so 6.7 mV of a 1.05 V reading is 0.64 % before any shape or phase error, and the rest of the channel's error adds to it. The offset row and the channel row are each within budget alone, but the offset budget of 10 mV is 1 % of G by itself.

Not fixed yet. The levers are the I/V amplifier's input offset (3 mV of the budget) and the residue of the chopping; a host that removes the offset at zero input would also close it, but the specification's row is taken without that.
