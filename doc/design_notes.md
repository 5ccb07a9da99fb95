# Design notes

Each entry records a failure met while building the ladder, its cause and the fix. Figures name the bench and corner that made them (schematic netlists, `signoff sim`).

## The whole-ladder operating point did not converge

The first `op` of the whole ladder stopped with a singular matrix at an inner node of an rppd chain, and gmin and source stepping both failed. ngspice then fell back to its default 10 µs transient and returned a state that was not a DC solution (vbn at 0.1 V, 5.5 µA of supply current). Every cell worked in its own bench, so the cause is numerical. The warning names a node between two rppd segments, and during the Newton steps the kit's rppd model (r3_cmc, compiled through OSDI) warns that its terminal voltages exceed vmax. The exact mechanism was not isolated further.

Two settings fix it. `rshunt=1e10` in the simulator options puts 10 GΩ from every node to ground, which removed the singular-matrix warning and loads each 1.2 V node with 0.12 nA, 0.006 % of the cell's G. Every operating point is then found by a 300 µs transient from rest (`optran 0 0 0 100n 300u 0`), a wake-up from rest like the one the startup bench measures with a 10 µs ramp (28 µs to settle at tt). In a scratch run at tt with code 3, where Newton with the shunt also converged, both gave V1 = 1.198433 V. ngspice drops the optran setting at every `reset`, so the trim search and the benches repeat it after each one. The common-mode check after the operating point (every node within 50 mV of vcm) caught the false state and stays in every whole-filter bench.

## A comparison in a `let` line wrote a file

`let x = a > b` in an ngspice control block redirects the output of `let` to a file named b, so the trim search never compared the two bracketing cutoffs and always kept the lower code. At tt it kept code 2 (53.5 kHz) over code 3 (49.97 kHz). The startup bench had the same fault in its settling test. Every comparison now uses `gt` and `ge`, and the search keeps code 3 at tt.

## The trim search of the startup bench ran at 0 V

The startup bench ramps its supply with a PWL source, and the AC runs of the trim search take the source's value at t = 0, which was 0 V. The supply now holds at vdd through a parameter while the code is searched, and the parameter is cleared before the ramp.

## The first node capacitors were too small

With the first capacitors (C1 40 µm, C2 58 µm, C3 32 µm squares) the ac bench at tt found 65.5 kHz at code 4, 55.8 kHz at code 6 and 51.9 kHz at code 7, so 50 kHz needed the top code. The ratio of the steps shows that each node's fixed capacitance was about 7.5 trim units where 12 were planned. How the shortfall splits between the first sizing and the parasitic estimates was not traced. The main capacitors were scaled up by the missing 4.5 units, to 52, 74 and 46 µm squares, and the ac bench at tt now finds 53.5 kHz at code 2 and 49.97 kHz at code 3 and keeps code 3.

## Bench plumbing

The tone bench wrote its record to `$SIGNOFF_DIR`, which ngspice does not expand, and now writes to its own run folder. The noise bench selected a plot by a fixed name that depends on how many analyses ran before it, and now reads the integrated noise from the current plot.

## Two common-mode loops start at −180°

The first cmfb run stopped because the loop gain of nodes 1 and 3 started near −180° at 100 Hz (−176° and −153° at tt), which the loop script reads as positive feedback. Node 2 started at −7°. A phase that starts at −180° and rises towards −90° is the mark of an open-loop right-half-plane pole below 100 Hz. Nodes 1 and 3 are the two nodes that hold a termination cell fed back on itself, which is the likely source, though it was not isolated. The closed loop is stable, because |T| is far above one at the pole and crosses unity with 68° of margin. Each loop in benches/cmfb.loops now states the phase it must start at (`start_phase -180` for nodes 1 and 3), and the script still fails a loop that starts more than 90° away from the stated phase. A node whose CMFB saturates (overload) will run towards a rail until the CMFB recovers, which the overload-recovery run must show.

## Loops at one probe place

The gmloop bench judges one loop at rest and at both signs of the peak feedback current, all broken at the same gate. The loop script first inserted one probe for each, which put three voltage sources in parallel and made the matrix singular. Loops broken at the same place now share one probe.

## Operating points from the transient fallback

`signoff run` notes on every whole-filter bench that an operating point converged only by the transient fallback, so a node may float or be unsettled. That is the 300 µs transient chosen above. The common-mode check after each operating point, which prints no figure unless every node is within 50 mV of vcm, stands in for it. In the whole run of the README table every node sat within 2.3 mV of vcm at the three corners and within 15.6 mV in the mismatch samples.

## Newton from rest throws the rppd chains off

The cause of the first entry was isolated with one gmc_gm and its rppd chain alone, its bias lines held by sources at their tt values (a scratch deck of the `cmgain` kind). Plain Newton from zero stopped with a singular matrix at the first inner node of the chain (xcell.r1), and the transient fallback had not finished after 10 minutes. The same deck with ideal 75.26 kΩ resistors in place of the rppd segments fell back to the transient too and finished in seconds, and gmc_bias alone also gave NaN on every node under plain Newton. So Newton from rest fails in every deck that holds the kit's MOS devices, because ngspice does not limit the steps of OSDI devices, and the first iterates reach tens of kilovolts.

What the rppd chain adds is a cliff in the model. The rppd bench (`signoff sim signoff/apu_gmc_ladder.toml rppd --corner tt`) gives one segment 13.28 µS with its terminals at 0 V, 12.90 µS at 50 kV above its bulk terminal and exactly 0 at 70 kV, where its depletion pinches the body off. An iterate that far up leaves every inner node of a chain with no conductance at all, which is the singular matrix, and with no slope to pull it back, so the shunt of the first entry removed the warning but Newton still failed. The 300 µs transient from rest has the same first step. At ff process, bcs passives, −40 °C and 3.6 V that step gave NaN on every node, found by a scratch run of the whole ladder.

Two methods were tried against it. Gmin and source stepping before the transient (`optran 0 1 1 100n 300u 0`) converged directly at the point above, but at ss, bcs passives, −40 °C and 3.0 V every stepping failed and the transient then started from the state that the stepping left, with NaN on every node (the ac bench in a crossing run with that method). Without any shunt the same stepping met singular matrices in the pinched chains, and the trim search at ss, 27 °C and 3.3 V failed at code 2 (the ac bench at ss_cold). The transient from rest, `optran 0 0 0 100n 300u 0` as before, converged at both failing points once the shunt was 1 pS a node (`rshunt=1e12`) and gmc_gm had its tail cascodes (scratch runs of the whole ladder at code 3, V1 at 1.19924 V and 1.20010 V). Which of the two changes cleared the NaN at ff, −40 °C and 3.6 V was not isolated. The transient from rest is kept in every place that finds an operating point, and the crossing runs below show it at all 16 points.

The shunt stays at 1 pS a node, because the old 0.1 nS loaded every inner node of every cell. The sources of a cell and the seven inner nodes of its chain all follow the input common mode, so their shunts draw a current from the tails that the output mirrors copy. In the cmgain bench at tt (below) 0.1 nS added 1.65 nS of common-mode transconductance to the real 0.14 nS, and 1 pS adds 0.017 nS. The trim search now clears old results before each AC run, because a failed operating point had let it measure the previous code's response again. The common-mode check after each operating point is kept, because the transient could still settle in a latched state (Design review of the plan, DR2).

## The termination cells fed their common mode back positively

A termination cell's inputs are its own outputs crossed, so a rise of its node's common mode raises the cell's sources sa and sb by the same amount. With uncascoded tails the tail current then fell by the tail's output conductance times that rise, the local loop passed the change to the feedback devices, and the output mirrors copied it, so the cell's output pulled down less and the node rose further. The cmgain bench (`make cmgain`, without a shunt in the figures below) measures this with the loop opened (inputs and outputs held at vcm, each driven in common mode in turn) and closes it with the node's own load, four cell outputs on node 1 and two on node 3.

| Uncascoded tails | tt | ss_cold | ff_hot |
|---|---|---|---|
| common-mode transconductance, per side (nS) | 2.68 | 4.03 | 2.02 |
| output conductance of one cell, per side (nS) | 0.169 | 0.199 | 0.150 |
| tail output conductance (nS) | 2.55 | 3.87 | 1.91 |
| share of the transconductance from the tails (%) | 95 | 96 | 94 |
| common-mode gain, node 1 | 3.97 | 5.07 | 3.38 |
| common-mode gain, node 3 | 7.94 | 10.1 | 6.76 |

A gain above one is a right-half-plane pole in the open CMFB loop, which is why nodes 1 and 3 started near −180° in the cmfb bench. Each tail now has a PMOS cascode (w=12u l=1u, gate at vbpc, at the output cascodes' current density), and `start_phase -180` is dropped from the cmfb loops.

| Cascoded tails | tt | ss_cold | ff_hot |
|---|---|---|---|
| common-mode transconductance, per side (nS) | 0.141 | 0.177 | 0.125 |
| common-mode gain, node 1 | 0.21 | 0.22 | 0.21 |
| common-mode gain, node 3 | 0.42 | 0.44 | 0.42 |
| cascode source-drain voltage at rest (V) | 0.82 | 0.47 | 1.18 |
| the same with V1 at its full-scale peak near cutoff (V) | 0.51 | 0.15 | 0.87 |

All figures come from `make cmgain`. Note that the cascode has only 0.15 V at ss_cold with the inputs at 1.516 and 0.884 V. In a scratch run of the same deck the output currents there were within 0.4 % of those of the uncascoded cell (0.9029 against 0.9016 µA and −1.0213 against −1.0252 µA), so the cascode still holds the tail current at that point, but it is the tightest margin in the cell.

No row suffered from the cascodes. The rows below were run with the cascoded cell on the schematic netlists by `python crossings/run.py --config crossings/crossings.toml --benches "cmfb ac tone noise gmloop" --points "ss_cold tt ff_hot" --out build/rows`, and the earlier figures are those of the README table. The tone bench at ss_cold is the headroom case (3.0 V, −40 °C, 400 mV peak differential). These rows found their operating points by stepping before the transient, the method that was later dropped (see the entry above).

| Row | tt | ss_cold | ff_hot | Earlier worst |
|---|---|---|---|---|
| cutoff (kHz) | 49.94 | 51.79 | 48.38 | 48.40 to 51.86 |
| stopband (dB) | 29.19 | 28.23 | 30.02 | 28.19 |
| passband_gain (dB) | −0.002 | −0.002 | −0.001 | −0.007 |
| thd (dB) | −93.2 | −96.0 | −89.5 | −89.8 |
| noise (µVrms) | 128.1 | 127.7 | 123.4 | 128.3 |
| cmfb_phase_margin (°) | 68.3 | 69.6 | 64.8 | 64.7 |
| gm_loop_phase_margin (°) | 62.7 | 63.1 | 62.7 | 61.5 |

The cmfb loops of nodes 1 and 3 now start near 0° like node 2, and the trim codes are unchanged (3, 0 and 7). Note that the drawn copies of gmc_gm must add the two cascodes, and that the passband gain moved from −0.007 dB to −0.002 dB because the shunt fell from 0.1 nS to 1 pS a node.

## Crossing runs

The crossing configuration (crossings/crossings.toml) adds 16 corners to the specification's own: ss and ff process, all passives wcs or all bcs, −40 and 85 °C, 3.0 and 3.6 V. A 17th point, tt_rc_plus7, puts rppd and cap_cmim 7 % above typical through the kit's own parameters (`rsh_rppd = 278.2`, `cap_carea = 1.605e-15`, `cap_cpara = 1.07`), which override the kit's values (the gm bench there reads R = 644.1 kΩ against 602.06 kΩ at tt). `make crossings` runs ac, tone, cmfb, gmloop and startup (and bufloop once the buffer exists) at every point, at most JOBS runs at once, and writes build/crossings/table.md. A run that prints no figure is a failure in the table.

Only the ac bench has been run at every point so far (`python crossings/run.py --benches ac --jobs 2`). Every point reached its operating point with the transient from rest and met every ac row.

| Passives | Trim code | Cutoff at −40 °C (kHz) | Cutoff at 85 °C (kHz) | Stopband, worst (dB) |
|---|---|---|---|---|
| ss, wcs | 0 | 51.79 | 50.98 | 28.23 |
| ss, bcs | 7 | 49.16 | 48.40 | 29.51 |
| ff, wcs | 0 | 51.78 | 50.97 | 28.24 |
| ff, bcs | 7 | 49.14 | 48.39 | 29.52 |

The supply moves the cutoff by less than 0.02 kHz, so each cell of the table holds both 3.0 and 3.6 V. The passband gain lay between −0.0024 and −0.0013 dB. At tt_rc_plus7 the search measured 50.22 kHz at code 1 and 46.62 kHz at code 2 and kept code 1, with a final cutoff of 50.22 kHz, which confirms that both the resistor and the capacitor parameters took effect (code 2 gave 53.51 kHz at tt).

## Overload recovery

The overload bench (`make overload`, tt, ss_cold and ff_hot) runs six cases one after another in one transient, each held for about 200 µs and then released to vcm through the 10 kΩ source resistors. The levels have 1 µs edges, and the tones start and stop at a zero crossing. The recovery time is the last time after the release at which any node's common mode (V1, V2 and node 3) is more than 20 mV from vcm. A node that is still out at the end of its 290 µs window fails the bench.

| Case | Recovery at tt (µs) | Peak common-mode error at tt (mV) | Recovery at ss_cold (µs) | Peak at ss_cold (mV) |
|---|---|---|---|---|
| 0.5 V peak at 50 kHz | 0 | 2.7 | 0 | 3.2 |
| 0.8 V peak at 45 kHz | 0.09 | 113.5 | 0 | 96.5 |
| inp and inn at 0 V | 1.08 | 74.3 | 1.04 | 55.9 |
| inp and inn at 2.4 V | 1.13 | 206.5 | 2.03 | 727.3 |
| inp at 2.4 V, inn at 0 V | 8.23 | 277.9 | 8.55 | 310.9 |
| inp at 0 V, inn at 2.4 V | 8.21 | 277.9 | 8.40 | 310.9 |

At ff_hot the recoveries were 0, 0.94, 1.13, 1.64, 9.15 and 9.15 µs in the same order, with peaks of 16.0, 112.3, 95.7, 45.1, 248.8 and 248.8 mV. Every node came back in every case. With a 0.5 µs maximum step the transient stopped with too small a step during the 45 kHz tone at tt (576 µs) and ff_hot (555 µs) after the tail cascodes were added, so the bench now holds the step to 0.1 µs. The tt and ff_hot figures come from `make overload` with that step (the tt figures equal those of a run without the trim search at code 3), and the ss_cold column from the bench with the 0.5 µs step, which finished there.
