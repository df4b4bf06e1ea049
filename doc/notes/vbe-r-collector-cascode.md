# Collector of the V/I's Vbe/R transistor

## What failed

The specification asks that every npn13G2 stay below 1.5 V collector-emitter, and the cascodes of shaper_cascode hold the 384 core transistors there. QC, the transistor of the V/I's Vbe/R loop, had nothing in its collector. Its collector NQC drove the gate of the hv NMOS follower MNF, whose source is QC's own base NB, so QC ran at Vbe plus MNF's Vgs: 1.71, 1.89 and 1.45 V at tt, slow_cold and fast_hot, and 1.90 V at slow_passives_fast. At those voltages the kit's model gives QC a base current of about -10 nA, from weak avalanche. The channel bench read only the core transistors, so no bench saw it.

The channel bench now records every npn13G2 of the circuit: the cores' eight collector-emitter pairs, QC, whose emitter is at VSS, and the cascode gate diode XQD1, whose collector-emitter voltage is its Vbe. vce_min_v and vce_max_v cover all of them after the first cycle, and the project's row vce_max holds vce_max_v to 1.5 V at every corner. On d2e9698, `signoff sim signoff/luzquad.toml channel --corner tt` missed it with 1.7096 V from QC (cores 0.579 to 0.787 V, diode 0.653 to 0.659 V).

## Fix

MNQC, an hv NMOS of 10 um by 0.5 um with its gate on its drain, sits between NQC and QC's collector (QCC). It drops one Vgs at QC's PTAT current, as MNF drops one at the Vbe/R current, so QC's collector stays 75 to 140 mV above its base at every corner and crossing, and QC is in forward operation from the start of the supply ramp. The short channel keeps the pole at QCC far above the loop's unity-gain frequency of 27 to 40 MHz, and the margin drops by 0.4 to 0.6 deg.

A cascode with its gate on VCN, the gate bias of the V/I's tail-copy cascodes, was tried first (ee65c87). In operation it held QC near 0.36 to 0.63 V with the base-collector junction forward by up to 0.44 V at slow_cold. But VCN comes up only after the supply passes about 2 V. Until then the cascode was off and the loop open, NQC followed VDD through CQC, MNF drove NB to 0.84 V, and QC saturated with its collector at 5 mV. When VCN arrived, the loop closed from there and the simulator crawled: the tester passes of the channel bench at tt and slow_cold did not finish in 30 minutes, and the first 30 us of the tt pass took more than 10 minutes of CPU against 103 s before. No other existing node serves as a cascode gate: GA, GB and NGM sit below VCN, PC follows the supply down to 0.6 V at slow_cold, PG, PGC, PGM and S sit near VDD, and G1P and G2P move with the input.

MNQC is a device added in vi_converter, which luzquad_core_open places third. ngspice draws mismatch in netlist order, so every mismatch sample of the shaper cores, strings, index DAC, span replica, cascodes, I/V amplifiers and cascode diode is drawn anew, and a sample number names another part than before.

## Loop break

vi_converter has two ports that break the Vbe/R loop between NQC and MNF's gate: QCO (NQC, with QC's collector feed and CQC) and QCI (MNF's gate). luzquad_core closes them with one net, and luzquad_core_open brings them out after its other ports. The block benches that place vi_converter close them with a plain net.

The block bench vi_loop (benches/blocks/vi_loop.spice, run by hand) measures the loop's return ratio by double injection at that break. A voltage source in series from QCO to QCI and a current source into QCI, both zero at DC, give Tv and Ti in two AC runs, and T = (Tv Ti - 1)/(Tv + Ti + 2). On a scratch two-pole loop of known margin, with finite impedance on both sides of the break, the method matched the analytic return ratio to 1e-12 and read its 65.5 deg at 455 kHz. The bench also times the tail current's start-up from supply ramps of 1, 10 and 100 us.

## Runs

`signoff sim benches/records.toml vi_loop vi_dc` at each corner, on 8e97ddb (the ports alone, with vi_loop sweeping from 1 Hz as now) and on 6ce435b (with MNQC):

| corner | QC Vce, V | QC Vbc, V | margin, deg | unity, MHz | loop gain at 1 Hz, dB |
|---|---|---|---|---|---|
| tt | 1.711 / 0.841 | -0.98 / -0.114 | 67.9 / 67.5 | 36.3 / 35.8 | 54.5 / 76.7 |
| slow_cold | 1.890 / 0.933 | -1.09 / -0.129 | 71.5 / 71.1 | 29.3 / 28.9 | 57.0 / 76.0 |
| fast_hot | 1.449 / 0.691 | -0.84 / -0.080 | 65.6 / 65.0 | 39.6 / 39.2 | 51.6 / 73.7 |
| slow_cold_high | 1.888 / 0.930 | -1.08 / -0.126 | 69.4 / 69.0 | 32.2 / 31.7 | 57.3 / 79.1 |
| fast_hot_low | 1.451 / 0.693 | -0.84 / -0.083 | 65.8 / 65.2 | 39.4 / 38.9 | 51.5 / 73.7 |
| slow_passives_fast | 1.903 / 0.935 | -1.11 / -0.139 | 71.7 / 71.3 | 40.1 / 39.5 | 55.9 / 74.8 |
| fast_passives_slow | 1.442 / 0.698 | -0.82 / -0.075 | 66.7 / 66.1 | 27.6 / 27.3 | 52.9 / 73.7 |

After supply ramps of 1, 10 and 100 us the tail current settles within 1 percent of its operating point at the same times as before to 0.02 us (1.70, 10.07 and 91.0 us at tt), and ends within 3e-5 percent of it, at every corner and crossing. vi_dc reads the four tail currents within 0.01 percent of before, Gm Rf within 0.02 percent, the INL within 0.0021 points (0.2264 to 0.2285 percent at slow_passives_fast) and the block's supply current 0.4 to 0.6 uA higher. The last three follow QC's base current, which MNF supplies: it turns from -10 nA to +13.6 nA at tt, so the Vbe/R current rises by about 0.2 percent.

The whole channel, `signoff sim signoff/luzquad.toml channel --corner tt,slow_cold,fast_hot` on 6ce435b, with the figures before in brackets (the same bench on d2e9698 at tt, the CI run of 15abafa at slow_cold and fast_hot, and QC's figure there from vi_loop):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| error_pct | 0.2545 (0.2544) % | 0.2495 (0.250) % | 0.2118 (0.212) % |
| gain_v | 0.9743 (0.9744) V | 0.9798 (0.980) V | 0.9246 (0.925) V |
| Vce of the cores | 0.579 to 0.787 V | 0.670 to 0.846 V | 0.430 to 0.696 V |
| Vce of QC | 0.842 (1.710) V | 0.933 (1.890) V | 0.691 (1.449) V |
| Vce of the cascode gate diode | 0.653 to 0.659 V | 0.746 to 0.750 V | 0.510 to 0.519 V |
| vce_max_v | 0.842 V | 0.933 V | 0.696 V |

`signoff sim benches/records.toml startup` at the three corners and the four crossings on 6ce435b reads start-up times of 10.06, 10.02, 10.03, 10.10, 10.04, 10.08 and 10.08 us and reverse_eb_v of 1.342, 1.438, 1.149, 1.444, 1.086, 1.483 and 1.107 V (tt, slow_cold, fast_hot, slow_cold_high, fast_hot_low, slow_passives_fast, fast_passives_slow), the figures of the circuit before to the digits recorded for it (CI run of 15abafa, make crossings on 28d176a). At tt, `signoff sim signoff/luzquad.toml supply offset cascode_core --corner tt --samples 0` reads 1.2819 mA of supply current against 1.2814 mA on 8e97ddb, the same output offsets without mismatch (0.015 uV for I, 0.17 uV for Q) and the same cascode margins to 1 mV, and the shaper bench at tt reads the THD of the CI run of 15abafa (0.121, 0.180, 0.351 and 0.315 %). The model bench at tt reads a magnitude error of 0.051 % and a gain of 0.975 V, against 0.050 % and 0.975 V in that run.

The mismatch runs (quadrature, offset, pins, the channel over the mismatch run) were not run on this circuit. Their samples are new draws, so their figures will move by chance alone.

The loop bench breaks this loop in the whole core too, at the same ports, as its seventh loop, and its margin counts in pm_aux. `signoff sim signoff/luzquad.toml loop --corner tt,slow_cold,fast_hot` on the merged circuit read 67.9, 71.6 and 65.4 deg at 35.0, 28.0 and 38.4 MHz, within 0.5 deg of vi_loop.
