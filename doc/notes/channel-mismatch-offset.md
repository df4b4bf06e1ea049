# Channel error over the mismatch run

`make channel-mismatch` on ddfe2bb ran the whole channel after trim over the 20 mismatch samples at tt. 19 samples read 0.20 to 0.75 % of their own in-phase reading, and sample 18 read 1.12 %, past the specification's 1 %.

The trim of sample 18 is good: in the quadrature bench of the CI run on the same commit its trimmed quadrature error is 0.047 deg and its quasi-static error at the pins 0.076 %. The same sample has the worst untrimmed output offset of the run, 6.66 mV on I (offset_i, limit 10 mV). The channel's error is taken on the means of the outputs, offset included, so 6.7 mV of a 1.05 V reading is 0.64 % before any shape or phase error, and the rest of the channel's error adds to it. The offset row and the channel row are each within budget alone, but the offset budget of 10 mV is 1 % of G by itself.

The levers were the I/V amplifier's input offset (3 mV of the budget) and the residue of the chopping; a host that removes the offset at zero input would also close it, but the specification's row is taken without that.

## Fix and the record at three corners

The I/V amplifiers' input pair and CMFB loads were made three times as wide and long, and their feedback resistors twice as wide (note on the offset of the I/V amplifiers). Sample 18's static I offset fell from 6.59 to 2.43 mV with every mismatch draw kept.

`make channel-mismatch` on the benches of dfbc457 (build/records/channel, with the shaper core extracted) then ran the whole channel after trim over the 20 samples at tt, slow_cold and fast_hot. Its tester passes used the quadrature deck with the triangle stair tick, which is not in the tree now (note on the stair decks' time points); the channel transient itself does not depend on the quadrature deck, only on the codes that the pass chooses. Every sample read within 1 % of its own in-phase reading: worst 0.565 % at tt (sample 12), 0.552 % at slow_cold (sample 13) and 0.611 % at fast_hot (sample 18). Sample 18 at tt read 0.548 %.

The tester pass of tt sample 15 stopped in the supply ramp with that deck and ran again without its loosenings; signoff voided that run, so the record's func_mismatch row reads 'not measured' at tt, and the 0.311 % of that sample is the rerun's. The quadrature deck of the tree since 2f602ef loosens nothing, so its tester pass is the deck of that rerun. In the CI run of 2f602ef the tester passes of the 60 samples and the three corners chose the same four codes as this record in all 63 runs, and the channel's own deck did not change between the two commits, so the record's figures are those of the circuit and benches of the tree, tt sample 15 included. The channel over the mismatch run is within 1 % at every sample and corner (no longer an open item).

`make channel-mismatch` on 28d176a (build/records/channel), with the codes loaded through the trim register and VDDD up ahead of VDD, ran all 60 samples with no stop and no rerun, and its func_mismatch row was met at every sample: worst 0.565 % at tt (sample 12), 0.552 % at slow_cold (sample 13) and 0.611 % at fast_hot (sample 18); every sample reads the figure of the table below within 0.002 points, tt sample 15 included, now without a rerun.

Error in percent of each sample's own in-phase reading at full scale and 0 degrees:

| sample | tt | slow_cold | fast_hot |
|---|---|---|---|
| none | 0.254 | 0.249 | 0.212 |
| 1 | 0.434 | 0.412 | 0.412 |
| 2 | 0.490 | 0.527 | 0.395 |
| 3 | 0.486 | 0.440 | 0.517 |
| 4 | 0.486 | 0.424 | 0.144 |
| 5 | 0.348 | 0.356 | 0.341 |
| 6 | 0.445 | 0.428 | 0.453 |
| 7 | 0.419 | 0.520 | 0.276 |
| 8 | 0.380 | 0.313 | 0.450 |
| 9 | 0.371 | 0.412 | 0.313 |
| 10 | 0.367 | 0.399 | 0.300 |
| 11 | 0.434 | 0.447 | 0.514 |
| 12 | 0.565 | 0.439 | 0.203 |
| 13 | 0.327 | 0.552 | 0.321 |
| 14 | 0.295 | 0.263 | 0.296 |
| 15 | 0.311 (rerun) | 0.489 | 0.360 |
| 16 | 0.313 | 0.295 | 0.335 |
| 17 | 0.237 | 0.222 | 0.238 |
| 18 | 0.548 | 0.507 | 0.611 |
| 19 | 0.406 | 0.310 | 0.188 |
| 20 | 0.295 | 0.357 | 0.186 |


## On be60810

`make channel-mismatch` was started on be60810, with the V/I's collector level shift and the I/V amplifiers' larger CMFB tail. The machine restarted before it finished, so the record is partial. The nominal runs read 0.255, 0.249 and 0.212 % at tt, slow_cold and fast_hot. All 20 samples at tt completed, reading 0.149 to 0.510 %. Samples 1 to 11 at slow_cold read 0.137 to 0.512 %. Samples 12 to 16 at slow_cold had started but left no figure, and the samples at fast_hot were not run. The draws are be60810's. The chip's netlist now puts the core first (note on the tester's fixture), so the samples of later runs are other parts, and the record has not been run on them.
