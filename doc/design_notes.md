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

The first cmfb run stopped because the loop gain of nodes 1 and 3 started near −180° at 100 Hz (−176° and −153° at tt), which the loop script reads as positive feedback. Node 2 started at −7°. A phase that starts at −180° and rises towards −90° is the mark of an open-loop right-half-plane pole below 100 Hz. Nodes 1 and 3 are the two nodes that hold a termination cell fed back on itself, which is the likely source, though it was not isolated. The closed loop is stable, because |T| is far above one at the pole and crosses unity with 68° of margin. Each loop in benches/cmfb.loops now states the phase it must start at (`start_phase -180` for nodes 1 and 3), and the script still fails a loop that starts more than 90° away from the stated phase. A node whose CMFB saturates (overload) will run towards a rail until the CMFB recovers, which the overload-recovery run must show. The tail cascodes later removed that pole at its cause, and the loops no longer declare a start phase (see the entry on the termination cells below).

## Loops at one probe place

The gmloop bench judges one loop at rest and at both signs of the peak feedback current, all broken at the same gate. The loop script first inserted one probe for each, which put three voltage sources in parallel and made the matrix singular. Loops broken at the same place now share one probe.

## Operating points from the transient fallback

`signoff run` notes on every whole-filter bench that an operating point converged only by the transient fallback, so a node may float or be unsettled. That is the 300 µs transient chosen above. The common-mode check after each operating point, which prints no figure unless every node is within 50 mV of vcm, stands in for it. In the whole run of the README table every node sat within 2.3 mV of vcm at the three corners and within 15.6 mV in the mismatch samples.

## Drawn gmc_int2

layout/gmc_int2.py draws gmc_int2 with the kit's PCells (`make layout`, picture in doc/gmc_int2_layout.png). Every device row sits in its own guard ring and has a channel of Metal3 tracks above it for the gates and one below it for the sources and drains, reached by Metal2 straps. A net that appears in more than one channel runs on its own Metal4 spine at the right edge, where every port is labelled. The main capacitor is 16 units of 18.5 µm (the same 5476 µm² as one 74 µm square) in a ring of 20 shorted dummy units tied to vss, and its top plates leave on TopMetal1 through a wider centre gap. The 16 rppd segments alternate between the two cells, with a shorted dummy at each end.

The tail cascodes (xmtca, xmtcb) have their own n-well row between the output sources and the tails. Each is drawn as two 6 µm halves that LVS merges into one 12 µm device. They are placed ABBA in each cell, mirrored in the second cell as the tails are, with a shorted dummy at each end of the row.

The unit side of the main capacitor is CAP_UNIT near the top of the script. The 16 units must keep the area of xc2 in cells/gmc_int2.spice, so when you resize xc2 you change CAP_UNIT with it. The rows above the capacitor move with its height.

The kit's MOS PCells draw no gate contact, because their poly ends 0.18 µm beyond the active. The script extends each gate and draws its contact above the device.

## LU.a on the long CMFB input devices

The first DRC run found six LU.a errors, at the CMFB input devices (w=2u l=20u) and their dummies. Each sits in its own well, and the well tap was at the left end only, so the far end of the 20 µm channel was more than 20 µm from it. The tap now runs along the left end and the whole top of every such device.

## TopVia1 enclosure in the capacitor arrays

The Metal5 strap of each row of a capacitor array (the units' bottom plates) ended at the centre of the TopVia1 to its TopMetal1 bus, so half of that via lay outside Metal5, against TV1.c (Metal5 enclosure of TopVia1 at least 0.10 µm), at four vias in each of gmc_int1, gmc_int2 and gmc_int3. The kit's KLayout deck tests TV1.c with an enclosed check, which does not flag a via across the metal's edge, so the sign-off's DRC passed these layouts. Fix: the strap runs 0.31 µm past the via centre (half the 0.42 µm via plus 0.10 µm). In the layouts of commit 24e3d94 every via of the four drawn blocks lies wholly inside both its metals (a KLayout not_inside check on the GDS, run by hand and not kept), and DRC, LVS and the balance rows pass (`.ci/run` of 24e3d94).

## Short Metal4 spines

A spine of a net that reaches only one track was 0.3 µm long, below the 0.144 µm² of M4.d. Every spine is now at least 1 µm long.

## The command benches lost gmc_int2

Once the fixture stopped including cells/gmc_int2.spice, the cmfb bench failed with `unknown subckt ... gmc_int2`, because a command bench receives only the netlists of the cells in its `cell` list. gmc_int2 is now in the lists of the cmfb and gmloop benches.

## Node 2 after extraction

The extraction of the layout with the tail cascodes (`signoff extract signoff/gmc_int2.toml gmc_int2`) gives the wiring capacitances below, summed over the C elements between the two nets in build/extracted/gmc_int2.spice. The cap_cmim units are not included.

| Ports | p to vss (fF) | n to vss (fF) | p to n (fF) |
|---|---|---|---|
| v1p, v1n | 4.7 | 13.1 | 26.7 |
| v2p, v2n | 91.0 | 129.5 | 139.1 |
| v3p, v3n | 4.0 | 3.8 | 22.8 |

At node 2 this is far above the 24 fF a side that the wiring estimate assumed. Much of it is the plate edges of the 16 capacitor units, whose perimeter is four times that of one 74 µm square, and the long parallel v2p and v2n tracks and spines. The input ports couple mostly to their neighbours in the gate channel above the input row, where the four input tracks and vdd run side by side to the spines (22.6 fF from v1p to v3n and 23.6 fF from v3p to vdd).

The local loops of the two drawn cells are judged on the schematic only, because the gmloop bench reaches inside a cell by name and the extraction is flat. The node 1 termination cell, which V1 drives at the same peak current, stands in for them. In a run of the ac bench at tt on the extracted gmc_int2 (`signoff sim signoff/apu_gmc_ladder.toml ac --corner tt --samples 0`), the trim search keeps code 3, which gives a cutoff of 48.46 kHz. The int_cmfb bench of the extracted integrator alone gives a common-mode phase margin of 73.20° at tt, 75.46° at ss_cold and 70.24° at ff_hot (`signoff run signoff/gmc_int2.toml`).

## The buffer loop probe named a port net

The first bufloop run stopped at the common-mode check with the output common mode 0.60 V from vcm. The probe named the follower's output xdut.xbuf.xfp.out, but out is a port of gmc_buf_side, and ngspice knows that net only by its top-level name outp. The probe source went to a new floating node instead, and the gate of the feedback device floated. The probe now names its driver outp and its load xdut.xbuf.xfp.fb, the split gate inside the cloned follower.

## A block loop overstated the buffer's bandwidth

A first block bench of one follower, driven from an ideal source and broken at the feedback gate by a large inductor, gave 1.77 MHz and 87° with the ADC capacitor on, and 7.9 MHz and 71° with it off (input pair 120 µm by 3 µm). In the whole filter, bufloop at tt gave 1.14 MHz and 75°. The feedback device's gate capacitance loads the output in the real loop, and node 3 is no AC ground for the input device, because C3 floats between the two halves. A block bench with Tian's probe and a replica of node 3 (C3, 0.5 pF a side to ground, 300 kΩ) then agreed with the whole filter within 10 %, and it was used for the sizing that followed.

## The first switched-load transient was too slow

A record of one whole 1 kHz period (1.1 ms) had not finished after 12 minutes at tt. Each clock edge costs about 40 time steps and each 2.5 µs period has four, so the transient runs at about 1 s of CPU per simulated µs. The 1 kHz gain is now a three-parameter sine fit to 40 held samples (100 µs) after 50 µs of settling, and the THD comes from one whole 5 kHz period (80 samples) after the same 50 µs. On a 250 µs record at tt, fits over 40, 60 and 80 samples agreed within 0.0002 dB. A window that started 25 µs earlier still held the start-up transient at −73 dB.

## Kick-back from the ADC's reset raised the sampled distortion

With an input pair of 80 µm by 2 µm, adcload at tt gave −87.4 dB THD, while the tone bench with the fixed 2 pF gave −94.8 dB. Node 3 itself, read at the track ends, already had its third harmonic at −87.6 dB, although the continuous node 3 gave −94.0 dB, and the buffer and the track switch together added less than −108 dB. When the track switch connects a capacitor that was reset to vcm, the follower slews, its source node moves, and the input device's gate capacitance kicks node 3 by up to 4.7 mV. The kick is not linear in the signal, and its trace is still on node 3 at the end of the track phase. A 1 to 3 pF capacitor on the source node reduced the kick but slowed the loop, so the held samples got worse (−80.5 dB with 3 pF), and with 1 pF at the output and 1 or 2 pF on the source node the 300 µs operating-point transient stopped with a time step too small. The fix keeps the W/L of the input pair at 40 and shrinks its gate area to a seventh (30 µm by 0.75 µm), which brought the kick down to 1.0 mV and the THD of the held samples to −94.0 dB in a scratch run at tt with code 3. The short input devices set the open-loop gain to 54 dB, a static gain error of 0.2 %.

## The buffer slewed below 1 V/µs at ss_cold

With four tail units (2.67 µA) and 0.5 pF at the output, a 0.4 V step into the ADC switch and 2 pF rose at 1.00 V/µs at tt and 0.93 V/µs at ss_cold (20 % to 80 %, block bench). A quarter unit on vbp (2.83 µA a side) and an output capacitor of 0.3 pF give 1.15 V/µs at tt, 1.07 V/µs at ss_cold and 1.24 V/µs at ff_hot, while the phase margin with the ADC capacitor off stays at 65°.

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

The first run, of the ac bench alone at every point on the circuit before the buffer (`python crossings/run.py --benches ac --jobs 2`), reached every operating point with the transient from rest and met every ac row.

| Passives | Trim code | Cutoff at −40 °C (kHz) | Cutoff at 85 °C (kHz) | Stopband, worst (dB) |
|---|---|---|---|---|
| ss, wcs | 0 | 51.79 | 50.98 | 28.23 |
| ss, bcs | 7 | 49.16 | 48.40 | 29.51 |
| ff, wcs | 0 | 51.78 | 50.97 | 28.24 |
| ff, bcs | 7 | 49.14 | 48.39 | 29.52 |

The supply moves the cutoff by less than 0.02 kHz, so each cell of the table holds both 3.0 and 3.6 V. The passband gain lay between −0.0024 and −0.0013 dB. At tt_rc_plus7 the search measured 50.22 kHz at code 1 and 46.62 kHz at code 2 and kept code 1, with a final cutoff of 50.22 kHz, which confirms that both the resistor and the capacitor parameters took effect (code 2 gave 53.51 kHz at tt).

## The buffer without its quarter tail unit stopped the switched-load transient

Without the quarter unit and with 0.25 pF at the output, the buffer drew 5.76 µA (72.86 µA in all, supply bench) and bufloop still gave 65° or more at every corner, but adcload stopped with a time step too small at tt (in the transient at 51 µs) and at ff_hot (in the operating-point transient). That variant was withdrawn, and the buffer kept a fraction of a unit and 0.3 pF.

## The quarter tail unit took the buffer over its budget

The 6.18 µA once quoted for the buffer was the whole filter's supply current less that of the first cut without a buffer, which had no tail cascodes yet, so it did not measure the buffer alone. The bufcurrent bench runs gmc_buf by itself from its own supply source, with gmc_bias on another, and reads its current directly. With four and a quarter tail units it gave 5.995 µA at tt, 5.951 µA at ss_cold and 6.043 µA at ff_hot (`signoff sim signoff/apu_gmc_ladder.toml bufcurrent --corner CORNER`), so ff_hot missed the 6 µA budget. Each unit carries about 0.70 µA, not 0.667 µA, because the cascoded tail sits at a smaller drain voltage than the bias diode it copies.

The quarter unit is now an eighth (w=0.5u l=20u, its cascode w=1u l=1u). The same bench gives 5.825 µA at tt, 5.785 µA at ss_cold and 5.868 µA at ff_hot, and the new bufslew bench (a 0.4 V step of one follower into the ADC's track switch, held on, and 2 pF, 20 % to 80 %) gives the slower edge at 1.119 V/µs at tt, 1.043 V/µs at ss_cold and 1.204 V/µs at ff_hot, above the 1 V/µs that a 1.25 µs track phase needs. Both benches are rows of the project's own configuration (buffer_current at most 6 µA, buffer_slew at least 1 V/µs).

## One mismatch sample stopped the operating-point transient

In the whole sign-off run of the circuit before this entry, the offset bench's mismatch sample 13 at tt stopped the operating-point transient (`optran 0 0 0 100n 300u 0`) with a time step too small after the trim search moved to code 2, so offset_sigma had no value. The deck of that run, rerun by itself with code 2 and only the operating point, failed the same way. A plain transient from rest with uic at 100 ns stopped at its first time point, with ngspice naming the input node inp.

| Variant of the operating-point transient (sample 13, code 2) | Result |
|---|---|
| 100 ns steps, 300 µs, itl4=50 or 100 | failed, time step too small |
| 100 ns steps, supplies ramped over 20 µs | converged, but V1 common mode 1.110 V and supply 49.1 µA: not settled |
| 100 ns steps, supplies ramped over 100 µs | converged, V1 common mode 1.196 V and supply 69.6 µA: not settled |
| 50, 30 or 10 ns steps, 300 µs, no ramp | converged, V1 1.19888/1.20278 V, outputs 1.19912/1.19670 V |
| 50 ns steps, 200 µs, no ramp | converged at the same point |

A 1 ms transient after each converged variant ended at the values of the 10 ns run, which shows that the ngspice operating point after a supply ramp keeps the transient's last state without settling it, so the ramp is not used. Steps of at most 50 ns for 200 µs cost about a fifth more time than 100 ns for 300 µs (34.2 s against 28.8 s for one operating point, alone on the idle machine, scratch runs; an earlier comparison under load had shown the opposite and is not used). Every operating point now comes from `optran 0 0 0 50n 200u 0` all the same, because it converged where 100 ns steps stopped. The ac bench at tt gave the same cutoff to five digits with both settings (50.0744 kHz). These were scratch runs of the sign-off run's own deck and are not kept.

The opsettle bench keeps the evidence for the 200 µs: it runs the same transient from rest, with the full supply from the first step, and prints the last time at which a node's common mode or the output moved by more than 0.1 mV, or the supply current by more than 0.1 µA. It gave 67.2 µs at tt, 60.5 µs at ss_cold and 73.3 µs at ff_hot (`signoff sim signoff/apu_gmc_ladder.toml opsettle --corner CORNER`), and it is a row of the project's own configuration (op_settle, at most 100 µs). A scratch rerun of the sign-off run's sample 13 deck with the present circuit and the new setting found code 3 (50.23 kHz) and an offset of 1.92 mV, with every common mode within 2.6 mV of vcm.

## The offset bench no longer searches the trim code

The trim code switches only capacitors onto the nodes, with no DC path, so the output offset cannot depend on it. In scratch runs of the sign-off run's sample 13 deck on the present circuit the offset was 1.9235 mV at code 0, 1.9220 mV at code 3 (after the search) and 1.9213 mV at code 7. The offset bench now holds the fixture's code 3 and skips the search, which took about four fifths of each of its 20 mismatch runs.

## The switched-load bench was the last and longest run of the sign-off

In the whole sign-off run of the previous circuit the spec check took 2042 s on 8 cores. Its runs start in the order of the rows, and the project's own rows come after the locked ones, so the three adcload runs (658 to 703 s each, a 1 kHz record and a 5 kHz record one after the other) started 718 s before the end, when every other run had been given a core, and ran alone at the end. The bench is now two, adcgain (the 1 kHz record, row adc_gain) and adcthd (the 5 kHz record, row adc_thd), with one shared include for the tone sources and the ADC clocks, so the two records run on two cores at once; `benches/sampled.py --record gain` or `--record thd` reads one record. The offset bench without its trim search (entry above) takes about 120 s off each of its 20 runs.

## The whole run is still over 30 minutes

The whole `.ci/run` after the split and the shorter offset bench took 2816 s on 8 cores (spec check 2417 s), against 2770 s before. Its single runs took longer: ac at tt 342 s against 178 s, ac at ss_cold 386 s against 213 s, noise at tt 296 s against 190 s (run folder times of the two runs). The 50 ns operating-point steps explain only part of it. One operating point of the same deck took 34.2 s with 50 ns steps for 200 µs and 28.8 s with 100 ns steps for 300 µs, both alone on the idle machine (scratch runs), so an ac run with its six operating points should have grown by about 20 %. The ac bench at tt alone, run twice at once on the otherwise idle machine with the two settings (`signoff sim signoff/apu_gmc_ladder.toml ac --corner tt`, the 100 ns one on a copy), took 238 s with 50 ns steps and 193 s with 100 ns steps, with the same cutoff (50.074 kHz). So the steps cost about 23 %, and the same bench took 342 s inside the whole run, 1.44 times its time alone, while the run before had taken 178 s there. The rest of the difference comes from the machine's load during the run, which the project does not control. The next step is to shorten the operating-point transient toward 150 µs, which still leaves twice the slowest settling from rest (73.0 µs at ff_hot in the opsettle row). It stayed listed in signoff/pending until the changes of the next entry.

## Operating points took nearly all of the run's time

Every operating point comes from a transient from rest, and every whole-filter bench ran six or seven of them: one only to read the corner's supply before the trim search, three or four for the binary search, one for the common-mode check and one for its own analysis. The tone bench at tt took 138 s, of which its 1.2 ms transient was about 16 s (`signoff sim signoff/apu_gmc_ladder.toml tone --corner tt`, four benches at once on the otherwise idle machine). A warm start does not help: in scratch runs of the ac deck at tt, Newton iteration after a converged operating point ended in NaN even with nothing changed, because ngspice starts it from its initial junction values, and an operating-point transient of 5 µs after one of 200 µs ended far from the first result, because that transient always starts from rest.

Four changes cut the count and the length, and none touches the circuit:

- The trim search reads the corner's supply from a `.csparam` vector, so it needs no operating point before it starts.
- The common-mode check reads the operating point that the bench's own analysis used: the plot that `option keepopinfo` leaves before an ac or noise plot, or the first point of a transient. It stops with an error if the plot holds vcm at 0 V, as an ac plot does, so it cannot check the wrong plot. The offset bench checks the operating point that it prints, and the loop benches keep one operating point for the check, because each of their loops resets the circuit.
- The search measures code 3 first. The cutoff goes as 1/(C0 + k Cu) with C0 about 12 trim units, so code 3's cutoff predicts the code to measure next, and from there the search steps one code at a time until two neighbouring codes bracket 50 kHz or the range ends. It keeps the same code as the binary search whenever the cutoff falls with the code. It took two measurements at tt (codes 3 and 4) and three at ss_cold (3, 0, 1) and ff_hot (3, 6, 7), against three or four.
- The operating-point transient runs 150 µs instead of 200 µs. The opsettle bench at all 16 crossing points (`crossings/run.py --benches opsettle`) settled within 74.6 µs at worst (ss, slow passives, 85 °C, 3.0 V) and within 58.8 µs at best, so 150 µs is twice the slowest settling.

With these, single runs gave the same figures as before: cutoff 50.07416, 52.09032 and 48.40933 kHz at tt, ss_cold and ff_hot, noise 128.34 µV and THD −91.573 dB at tt (−91.572 dB before), supply 72.20 µA, cmfb 68.86° and bufloop 65.03° at tt, and adc_thd −90.44 dB at tt against −90.06 dB in the same kind of run before (`signoff sim` of each bench at one corner, seven at once). The ac bench at tt took 62 s against 157 s, tone 72 s against 138 s, cmfb 162 s against 236 s and adcthd 255 s against 309 s; the older runs had four benches at once and the newer seven, so the saving is if anything larger. The ac bench at all 16 crossing points and tt_rc_plus7 (`crossings/run.py --benches ac`) kept every code and every cutoff of the crossing table below to two decimals.

The whole `.ci/run` of commit 1154cf8, in a fresh clone with an empty HOME, then took 829 s on 8 cores against 2816 s before, with 709 s for the spec check and 70 s for the faults check, and gave the same verdicts (apu_gmc_ladder SIGNOFF OPEN with only model_cutoff open, gmc_int2 SIGNOFF PASS). Its figures are in the README's results table.

## The node 2 common-mode loop is broken at gmc_ladder

gmc_int2 brings its CMFB output (cmc_amp) and its cells' control line (cmc) out as two ports, and gmc_ladder joins both to cmc2. The cmfb bench breaks node 2 there, so no probe reaches inside the drawn cell. Because one instance has the same net on two terminals, the loop script's `split` takes an optional terminal occurrence (`split gmc_ladder xint2 cmc2 cmc2_amp 1` moves only the cmc_amp terminal). The local loop of gmc_gm is judged in xgt1 of gmc_int1, which V1 drives at the same peak current as the drawn cells.

## Trim bank bench

The trim bench (`make trim`) keeps the block run of gmc_trim as part of the project. It reads the series resistance of a whole bank with every bit on from the real part of its impedance at 1 MHz, with both plates' switches at 0.88, 1.2 and 1.52 V, and scales it to each bit by its switch count. The worst over the swing is below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bit 2, 1, 0 switch (kΩ) | 0.62, 1.24, 2.49 | 0.68, 1.35, 2.70 | 0.60, 1.20, 2.39 |
| bank, all bits on (pF) | 2.49 | 2.73 | 2.25 |
| bank, all bits off (fF) | 4.5 | 4.5 | 4.4 |
| noise of 600 kΩ rppd with every switch on, against 4kTR | 0.999 | 0.999 | 0.999 |

An earlier block run outside the project had given 3.77 kΩ for bit 0 at ss_cold. That deck is not kept, and its method was not recorded, so the bench's figures replace it.

## The drawn gmc_int2 moved the cutoff down

With gmc_int2 extracted and C3 resized for the buffer, the ac bench kept code 3 at tt but landed at 48.6 kHz, and at ss with slow passives even code 0 gave 49.9 kHz at 27 °C, so the top of the trim range was used up there (crossing point ss_wcs_m40_3v0, cutoff 50.27 kHz at −40 °C).

The three main capacitors are now scaled down together by about 3.7 % in area, which takes about 2.7 % off each whole node with its trim bank at code 3: xc1 and xc3 from 52 µm to 51 µm a side, and xc2 from 74 µm to 72.6 µm (CAP_UNIT 18.15 µm in the layout script, which still passes DRC and LVS). The ac bench at tt (`signoff sim signoff/apu_gmc_ladder.toml ac --corner tt`, gmc_int2 extracted) now keeps code 3 at 50.07 kHz, with code 4 at 46.94 kHz.

## Crossing runs on the present circuit

`make crossings` ran every bench at all 16 points and the +7 % passive point on the present circuit (buffer with its eighth tail unit, the main capacitors scaled, gmc_int2 extracted, operating points from the 50 ns transient), seven runs at once, resumed once with `--resume` after the job count was raised. All 97 runs gave their figures, every figure met its row, and build/crossings/table.md listed no failure.

| Point | Code | Cutoff (kHz) | At 150 kHz (dB) | Gain at 1 kHz (dB) | THD (dB) | Tone gain (dB) | cmfb (°) | gmloop (°) | bufloop (°) | Start-up (µs) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_wcs_m40_3v0 | 0 | 52.09 | 27.25 | −0.017 | −94.0 | −0.018 | 69.6 | 63.4 | 64.8 | 28.6 |
| ss_wcs_m40_3v6 | 0 | 52.08 | 27.25 | −0.017 | −94.5 | −0.018 | 69.6 | 63.4 | 64.8 | 28.2 |
| ss_wcs_85_3v0 | 0 | 51.35 | 27.74 | −0.020 | −95.6 | −0.020 | 69.8 | 62.9 | 65.2 | 34.1 |
| ss_wcs_85_3v6 | 0 | 51.34 | 27.74 | −0.020 | −96.1 | −0.020 | 69.9 | 62.9 | 65.2 | 33.9 |
| ss_bcs_m40_3v0 | 7 | 49.13 | 28.89 | −0.017 | −88.3 | −0.017 | 67.9 | 63.3 | 65.1 | 28.2 |
| ss_bcs_m40_3v6 | 7 | 49.12 | 28.89 | −0.017 | −88.7 | −0.017 | 68.0 | 63.4 | 65.1 | 27.7 |
| ss_bcs_85_3v0 | 7 | 48.45 | 29.38 | −0.020 | −88.5 | −0.019 | 68.2 | 63.0 | 65.3 | 33.6 |
| ss_bcs_85_3v6 | 7 | 48.44 | 29.38 | −0.020 | −89.0 | −0.019 | 68.2 | 63.1 | 65.3 | 33.0 |
| ff_wcs_m40_3v0 | 0 | 52.06 | 27.26 | −0.017 | −94.1 | −0.018 | 69.2 | 63.4 | 64.8 | 27.4 |
| ff_wcs_m40_3v6 | 0 | 52.05 | 27.26 | −0.017 | −94.6 | −0.018 | 69.2 | 63.5 | 64.8 | 31.6 |
| ff_wcs_85_3v0 | 0 | 51.32 | 27.75 | −0.020 | −95.1 | −0.020 | 69.4 | 62.9 | 65.2 | 32.8 |
| ff_wcs_85_3v6 | 0 | 51.31 | 27.75 | −0.020 | −95.6 | −0.020 | 69.5 | 62.9 | 65.1 | 32.3 |
| ff_bcs_m40_3v0 | 7 | 49.10 | 28.89 | −0.017 | −88.4 | −0.017 | 67.2 | 63.3 | 65.2 | 27.0 |
| ff_bcs_m40_3v6 | 7 | 49.09 | 28.90 | −0.017 | −88.8 | −0.017 | 67.2 | 63.3 | 65.1 | 26.6 |
| ff_bcs_85_3v0 | 7 | 48.42 | 29.39 | −0.019 | −88.2 | −0.019 | 67.5 | 63.0 | 65.3 | 32.3 |
| ff_bcs_85_3v6 | 7 | 48.41 | 29.39 | −0.019 | −88.7 | −0.019 | 67.5 | 63.0 | 65.3 | 31.8 |

Slow passives take code 0 and fast passives code 7 at every process, so the trim range now just covers both ends: code 0 at ss with wcs passives gives 51.7 kHz at 27 °C, and code 7 at ff with bcs passives gives 48.8 kHz. At tt_rc_plus7 the search kept code 1, with a cutoff of 50.46 kHz, 28.15 dB at 150 kHz and −0.018 dB at 1 kHz. The lowest stopband is 27.25 dB and the lowest margin 62.9° (gmloop).

## Overload recovery

The overload bench (`make overload`, tt, ss_cold and ff_hot) runs six cases one after another in one transient, each held for about 200 µs and then released to vcm through the 10 kΩ source resistors. The levels have 1 µs edges, and the tones start and stop at a zero crossing. The recovery time is the last time after the release at which any watched common mode (V1, V2, node 3 inside gmc_ladder, and the buffer's outputs) is more than 20 mV from vcm. A node that is still out at the end of its 290 µs window fails the bench. The transient holds its step to 0.1 µs, because with 0.5 µs it stopped with too small a step during the 45 kHz tone at tt and ff_hot once the tail cascodes were in.

The figures below come from `make overload JOBS=2` on the present circuit (buffer with its eighth tail unit, the main capacitors scaled, gmc_int2 extracted, operating points from the 50 ns transient). Every node came back in every case, and build/overload/table.md listed no failure.

| Case | Recovery tt (µs) | Peak tt (mV) | Recovery ss_cold (µs) | Peak ss_cold (mV) | Recovery ff_hot (µs) | Peak ff_hot (mV) |
|---|---|---|---|---|---|---|
| 0.5 V peak at 50 kHz | 0 | 4.0 | 0 | 4.1 | 0 | 21.1 |
| 0.8 V peak at 45 kHz | 0.19 | 106.4 | 0 | 86.2 | 1.09 | 109.5 |
| inp and inn at 0 V | 1.09 | 72.9 | 1.05 | 54.4 | 1.12 | 94.3 |
| inp and inn at 2.4 V | 1.12 | 202.7 | 2.26 | 709.6 | 1.67 | 44.8 |
| inp at 2.4 V, inn at 0 V | 8.36 | 276.7 | 7.90 | 309.1 | 9.20 | 247.9 |
| inp at 0 V, inn at 2.4 V | 8.31 | 277.1 | 7.54 | 309.7 | 9.16 | 248.2 |

The slowest recovery is 9.2 µs, at ff_hot after the differential overload. The trim codes were 3, 0 and 7. The circuit before the buffer gave nearly the same figures (slowest 9.15 µs at ff_hot).

## The ladder model and its parameters

The model (model/ladder.py) solves the three node equations of the ladder with every cell's Gm, output conductance, internal pole, cubic term and input-referred noise, and the buffer's gain, pole and noise. Its command bench (model/bench.py, bench model) takes every parameter at the corner of the run from block decks that it runs itself through the sign-off header and netlist:

| Parameter | Deck | How it is read |
|---|---|---|
| Gm and the cubic term | benches/gm.sp, DC sweep of ±1 V | odd fit Gm·v + g3·v³ + g5·v⁵ over ±0.4 V |
| cell cut-off | the same sweep | smallest input at which the incremental Gm falls below 0.9 of its rest value |
| internal pole | model/decks/blocks.sp, ac | slope of Im(Gm/Y21) against frequency from 100 kHz to 2 MHz |
| output conductance, input and output capacitance | the same ac | the differential admittance of the driven pins at 50 kHz |
| CMFB sense pins, trim bank at every code, buffer input | the same ac | capacitance of the driven pins at 50 kHz |
| buffer gain and pole | the same ac, 2 pF a side | gain at 1 kHz and its −3 dB point |
| cell and buffer noise | the same deck, .noise | white level and 1/f corner fitted to the input-referred density from 100 Hz to 50 kHz |
| node capacitors | cells/gmc_int1.spice, cells/gmc_int3.spice and the extracted gmc_int2 | each cap_cmim size driven alone at 50 kHz at the corner, extracted capacitors as written |

Each node's capacitance is the sum of its capacitors, as the differential current sees them, and the pins of every block on it at the trim code that the whole-filter ac run of the same bench found. The CMFB compensation capacitors of gmc_int2 are left out of the extracted sum, because the CMFB block deck already holds them. The input overload of the model is the cell cut-off over the highest gain from the input to any node between 100 Hz and 1 MHz.

Two steps failed first. The DC sweep inside the block deck stopped with a time step too small at the first point, even at 0 V, although the ac analysis of the same deck found its operating point; the sweep now runs in the gm bench's own deck, which finds its operating point with `op` first, so the model's Gm is the gm row's Gm. The noise fit first gave a negative white level, because the 1/f end of the density swamps a plain least-squares fit; each point is now weighted by its own level.

The model bench at each corner on the present circuit (`signoff sim signoff/apu_gmc_ladder.toml model --corner CORNER`, gmc_int2 extracted) gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code | 3 | 0 | 7 |
| transistors' cutoff (kHz) | 50.074 | 52.090 | 48.409 |
| model cutoff (kHz) | 50.823 | 53.053 | 49.000 |
| cutoff_error_pct | 1.50 | 1.85 | 1.22 |
| model Gm (µS) | 3.3165 | 3.0449 | 3.6431 |
| node capacitances C1, C2, C3 (pF) | 10.574, 21.195, 10.568 | 9.284, 18.581, 9.277 | 12.077, 24.234, 12.071 |
| model noise, 100 Hz to 50 kHz (µVrms) | 131.1 | 130.5 | 126.7 |
| model THD at 400 mV, 5 kHz (dB) | −104.0 | −108.5 | −99.1 |

The model's cutoff is 1.2 % to 1.9 % above the transistors' at every corner, so about 3 % of the node capacitance, or an equivalent Q effect, is still missing from it; the cause was not isolated. Its noise is within 3 % of the noise bench. Its THD is 12 dB to 14 dB below the transistors' at every corner, because only the cells' cubic term is in it, and the distortion of the CMFB amplifiers and the buffer is not. The model_thd row (at most −55 dB) is met by a wide margin all the same.

With the shorted-segment patch at tt the gm bench gave Gm·R/2 = 1.1415 against 0.9989, and the model's Gm moved from 3.3165 µS to 3.7902 µS. Both ratios are 1.1428, which is 8/7. The model's cutoff then lies 11.4 % above the transistors', because the drawn gmc_int2 keeps its full R while the model takes all eight cells from the patched schematic.

`make model-records` on the same parameters gave an SFDR of a 2^16-sample record of the 400 mV tone (821 cycles at 400 kS/s, 5011 Hz) of 104.0 dB at tt, 108.5 dB at ss_cold and 99.1 dB at ff_hot, set by the third harmonic because the model's record holds no noise. Its overload point was 528, 567 and 477 mV peak, 2.4, 3.0 and 1.5 dB above full scale, where the model's THD of the 5 kHz tone was −99.2, −102.4 and −96.0 dB. The first THD sweep stepped past the overload point by up to one 50 mV step; the sweep now ends on it.

## Every node's loops at block pins

gmc_int1, gmc_int3 and gmc_buf are to be drawn, and an extracted block is flat with only its ports' names, so no bench may reach inside them. gmc_int1 and gmc_int3 now bring cmc_amp and cmc out as gmc_int2 does, and gmc_ladder joins them on cmc1 and cmc3. The cmfb bench breaks nodes 1 and 3 there, as node 2. Their wire-load estimates (24 fF from each side to vss) are gone, and each main capacitor is two anti-parallel halves of 36.06 µm square, so that each side of the node carries half the top plates and half the bottom plates. The decks no longer include cells/gmc_int1.spice and cells/gmc_int3.spice, because signoff/apu_gmc_ladder.toml lists both as cells, with gmc_buf. Each of the three is simulated from its schematic until its entry gets the layout and parasitics keys that gmc_int2's entry has. The model bench reads every node's capacitors from the netlist that signoff supplies wherever it holds the integrator, so the extracted wiring of each drawn block counts.

The gmloop bench no longer clones the termination cell inside gmc_int1. It probes one schematic gmc_gm connected as node 1's termination cell, with V1 held by sources at vcm or at its full-scale peak (0.632 V differential), and its cmc on vbp, at the same feedback and mirror gates. It needs no ladder and no trim search, and took 7 s at tt against 137 s. The bufloop bench probes a schematic gmc_buf on its own, with its inputs held at vcm and the ADC's switches and 2 pF. Its fixture includes cells/gmc_buf.spice itself and its bench lists no gmc_buf cell, so an extracted gmc_buf elsewhere leaves it unchanged. It took 6 s at tt. With the sources behind 10 kΩ and node 1's main capacitor on V1, the single cell's margins fell by 0.7° to 1.3°, and 20 pF on every bias line moved them by less than 0.1° (scratch runs at tt), so the ladder's extra margin was not traced to either.

| Loop at tt (°, crossover in MHz) | gmc_gm in the whole ladder | gmc_gm alone |
|---|---|---|
| at rest | 66.49 (3.71) | 66.83 (3.99) |
| V1 at +0.632 V | 72.71 (1.79) | 75.16 (1.87) |
| V1 at −0.632 V | 63.02 (4.90) | 61.80 (5.29) |

The single cell gives 62.21° at ss_cold and 61.76° at ff_hot, against 63.4° and 63.0° in the whole ladder. bufloop gives 64.59°, 64.37° and 64.84° at tt, ss_cold and ff_hot, against 65.0°, 64.8° and 65.3°. With the other changes the whole filter at tt gave a cutoff of 50.106 kHz at code 3 (50.074 before), 28.36 dB at 150 kHz, −0.0181 dB at 1 kHz, cmfb margins of 68.48°, 74.85° and 69.38° on nodes 1 to 3, an op_settle of 66.94 µs and a model cutoff error of 1.495 % (`signoff sim signoff/apu_gmc_ladder.toml BENCH --corner tt`, gmc_int2 extracted).

Each drawn block has its own configuration (signoff/gmc_int1.toml, gmc_int3.toml and gmc_buf.toml, as gmc_int2.toml) with the three corners of gmc_int2 and one row on the block alone. The int_cmfb benches of gmc_int1 and gmc_int3 load the integrator with its neighbours' input cells, node 1 with its two input cells on cmc too and node 3 with gmc_buf and the ADC's 2 pF. On the schematics they gave 68.54°, 69.42° and 67.27° for gmc_int1 and 69.07°, 70.07° and 67.64° for gmc_int3 at tt, ss_cold and ff_hot. bufslew gives 1.119 V/µs at tt in gmc_buf's configuration. At first these configurations used gmc_int2's shunt of 1e10 Ω, and both loops then started at −180° (an open-loop right-half-plane pole near 3 Hz on node 1). The shunts on the nodes of a cell's rppd string follow its input common mode and draw current from its tails, which outweighs the node's output conductance on a node with a termination cell. With the whole filter's 1e12 Ω both loops start at 0° with the same margin.

gmpeak, in gmc_int1's configuration, reads the transadmittance of xg21 at the block's pins with V1 held by sources, which needs no probe inside the block. On the schematic at tt it showed no peaking at rest or at either full-scale peak, |Y| falling by 3 dB at 6.47 MHz at rest and 3.13 MHz at the peaks (8.36 and 4.43 MHz at ss_cold, 5.10 and 2.14 MHz at ff_hot), while the Tian probe gives the same loop 62° to 67°. On the extraction of the drawn gmc_int1 (commit 898b42c) it gave 1.73 dB of peaking at rest and none at the peaks (−0.003 dB), with |Y| down 3 dB at 13.1 MHz at rest and 11.3 MHz at the peaks (`signoff sim signoff/gmc_int1.toml gmpeak --corner tt`, with and without `--schematic`). The drawn cell's transadmittance thus reaches twice as far and rises before it falls, which the wiring on its source nodes explains (entry below), while the schematic cell's falls from its loop's pole. The two figures do not measure the same thing, so gmpeak is recorded beside the probe and has no row.

## Drawn blocks

layout/primitives.py holds the device, row, band, channel, resistor-array and capacitor-array code, and layout/gmc_int1.py, gmc_int2.py, gmc_int3.py and gmc_buf.py hold only each block's placement and nets (`make layout` draws all four and their pictures). Long devices (L greater than W) are drawn turned by 90°, so a row of them is narrow and tall. Rows stand side by side in bands that share their channels of Metal3 tracks, and every port runs on a Metal4 spine at the right edge. Every differential pair of ports runs as two tracks side by side over the same span, with a vss shield track on each side, and its two spines stand side by side between vss shields over the whole height. The halves of every net inside a cell (the sources, loop nodes, tails and mirrors of each gmc_gm, the tail nodes of gmc_cmfb, every inner net of the buffer's two followers) run the same way but with a shield between the halves as well, and join their channels on spine columns of their own beside the ports. Each main capacitor is 16 units in four rows, the rows alternately the other way round (top plate on p in rows 1 and 4, on n in rows 2 and 3), inside narrow dummy strips, with its p and n buses on TopMetal1 at the left and right.

The balance script, benches/balance.py, reads an extraction and prints for each pair the capacitance of each side to vss and to every other net, the difference of the totals and the largest difference of the coupling to one net. A net inside a block is compared with its own half (xg12_sa against xg12_sb, xfp_s against xfn_s), because the two sides of a pair couple to the two halves of a cell as a matter of course. Each drawn configuration now has the rows balance_total (at most 5 %) and balance_coupling (at most 2 fF) on that figure. The extractions of commit 898b42c gave:

| Block | Pair | Total p / n (fF) | To vss p / n (fF) | Totals differ (%) | Largest coupling difference (fF, to) |
|---|---|---|---|---|---|
| gmc_int1 | v1p/v1n | 303.1 / 302.8 | 143.6 / 143.3 | 0.12 | 0.97 (xgt1_fb) |
| gmc_int1 | v2p/v2n | 105.5 / 105.5 | 53.0 / 53.0 | 0.01 | 0.09 (vdd) |
| gmc_int2 | v2p/v2n | 306.2 / 306.4 | 150.2 / 150.5 | 0.09 | 0.97 (xg12_fa) |
| gmc_int2 | v1p/v1n | 117.4 / 117.4 | 58.8 / 58.9 | 0.01 | 0.10 (vdd) |
| gmc_int2 | v3p/v3n | 110.8 / 110.8 | 55.7 / 55.7 | 0.01 | 0.09 (vdd) |
| gmc_int3 | v3p/v3n | 298.1 / 297.6 | 141.2 / 140.8 | 0.18 | 0.97 (xg23_fa) |
| gmc_int3 | v2p/v2n | 112.6 / 112.6 | 56.3 / 56.4 | 0.01 | 0.10 (vdd) |
| gmc_buf | inp/inn | 53.5 / 53.6 | 26.1 / 26.2 | 0.23 | 0.19 (outn) |
| gmc_buf | outp/outn | 106.4 / 106.3 | 54.4 / 54.5 | 0.07 | 0.36 (xfp_d) |

The first drawn gmc_int2 had 91.0 and 129.5 fF from v2p and v2n to vss, because its main capacitor had every bottom plate on v2n, and 22.6 fF from v1p to v3n and 23.6 fF from v3p to vdd, from tracks that ran beside one side of a pair only. The script reproduces those figures on that layout (91.26 and 127.77 fF on the unit of 18.15 µm that followed it, and 90.96 and 129.48 fF on the 18.5 µm unit of the note, scratch extractions).

With every block drawn, the psrr bench (1 V of AC on vdd, then on vcm, then on both inputs) gave at 50 kHz:

| Run (tt unless named) | From vdd (dB) | From vcm (dB) |
|---|---|---|
| schematics, every block | −129.2 | −117.7 |
| first drawn gmc_int2 only | −51.2 | −46.8 |
| every block drawn, ports balanced, inner nets not (layout of commit 5640f93) | −43.8 | −37.9 |
| that layout with one drawn block at a time: gmc_int1, gmc_int2, gmc_int3, gmc_buf | −50.3, −56.3, −51.5, −81.1 | −43.6, −46.0, −42.2, −69.1 |
| inner halves as pairs side by side too (scratch layout) | −94.5 | −75.8 |
| packed, inner halves on shared spine columns (scratch layout) | −59.0 | −69.5 |
| commit 898b42c, inner halves apart | −91.4 | −75.1 |
| commit 898b42c at ss_cold (code 0), ff_hot (code 6) | −88.7, −91.1 | −74.3, −75.6 |

So the balance of the ports alone did not give the rejection. The inner nets of the first full drawing sat in channels in name order, beside different neighbours and over different lengths, and the tail and source nodes of one half coupled 5 to 50 fF more to vss or vdd than the other's (xg12_sa 30.7 against 16.6 fF to vss, xfp_s 29.7 against 3.1 fF to vdd). Routing every inner half as a shielded pair brought them within 3.3 %, and the packed layout kept that only once each inner pair had spine columns of its own between shields. The psrr row (at most −60 dB from vdd and from vcm at 50 kHz, every corner) is met, worst −74.3 dB from vcm at ss_cold (`signoff sim signoff/apu_gmc_ladder.toml psrr --corner CORNER` on commit 898b42c).

The inner halves side by side first coupled each loop node to its own other half by 105 fF and to vss by 135 fF, and its tracks ran out to the spines at the right edge. The drawn gmc_int1 then showed 6.5 dB of peaking in gmpeak at rest, and the model's cutoff missed the transistors' by 6.4 % at tt. The halves now have a shield between them too, the devices are turned and packed, and the loop node carries 77 fF (xgt1_da, 70 fF of it to vss). The source node of each input device still carries 126 to 140 fF of wiring and well (xg21_sa, xgt1_sa), which puts a zero of about 1/(πRC) ≈ 4 MHz into the cell's transadmittance, a small lead at the cutoff. The model first took its cell pole from the schematic gmc_gm and missed the transistors by 2.83 % at tt and 3.29 % at ss_cold against 3 %. It now takes the pole from the drawn gmc_int1 (node 2 driven, node 1 held), which stands for the six cells of the drawn integrators, and a negative pole stands for a net lead. That gave 12.67 MHz at tt and 62.16 MHz at ss_cold against 4.24 and 5.17 MHz for the schematic cell, and cutoff errors of 1.54 % and 1.76 % (`signoff sim signoff/apu_gmc_ladder.toml model --corner CORNER`, commit 5b1ac57).

The drawn wiring added capacitance to every node, so code 3 now gives 48.65 kHz at tt (50.07 kHz with only gmc_int2 drawn and wire-load estimates on the others), and the trim search keeps code 3 there, code 0 at ss_cold and code 6 at ff_hot. The main capacitors were not resized, because the trim takes the shift out, but the nominal sits 2.7 % below 50 kHz.

Areas, against the summed area of each block's drawn devices and capacitors (dummies included, gate area W·L for MOS, w·l for rppd and cap_cmim), as the layout scripts print them:

| Block | First drawing | Now | Ratio now |
|---|---|---|---|
| gmc_int1 | 99,011 µm² | 69,946 µm² (179.4 × 389.8 µm) | 7.46 |
| gmc_int2 | 116,100 µm² (first cut), 108,142 µm² | 75,780 µm² (184.2 × 411.4 µm) | 6.11 |
| gmc_int3 | 99,011 µm² | 69,946 µm² | 7.46 |
| gmc_buf | 34,109 µm² | 15,327 µm² (107.4 × 142.7 µm), output capacitors of 0.2 pF (entry below) | 10.25 |

Packing alone (turned devices, shared channels, closer rows) brought gmc_int2 to 58,778 µm² (4.74), but the shields and spine columns of the inner pairs, which the rejection needs, took it back to 75,780 µm². None reaches three times its devices. Most of the rest is channels and spines, the 100 µm band of the main capacitor under the rows, and empty space above the resistor array, so the next step is routing nearby nets locally instead of through channels and spines. It stays listed in signoff/pending.

## The drawn buffer's slew at ss_cold

With gmc_buf drawn, its output carries some 106 fF of wiring (54 fF to vss), and bufslew fell from 1.119 to 1.050 V/µs at tt and to 0.984 V/µs at ss_cold against 1 V/µs (`signoff sim signoff/gmc_buf.toml bufslew --corner CORNER`, commit 5b1ac57). The rising edge is the tail current of 2.75 µA into the output capacitor, the ADC's 2 pF and the wiring. The buffer's current has no room for more tail (5.87 µA at ff_hot against 6 µA). The output capacitor xcc is now 0.2 pF instead of 0.3 pF, because the drawn wiring does part of its work of holding the crossover below the mirror pole with the ADC capacitor off. That gave 1.090, 1.022 and 1.166 V/µs at tt, ss_cold and ff_hot on the extraction, and bufloop, which judges the schematic buffer, 65.73°, 65.42° and 66.22° against 64.59°, 64.37° and 64.84° before.

## CI time with every block drawn

The first `.ci/run` with every block of the signal path drawn, of commit 440d6f3, ran the six configurations at once and took 2249.6 s of wall time and 269.0 core-minutes (16060.9 s user and 76.4 s sys, /usr/bin/time around `.ci/run`, fresh clone, empty HOME, 8 cores). The two large configurations then kept some 16 simulations on 8 cores, each run took about twice its time alone, and the user time grew with it, so `make signoff` runs the configurations one after another again. The `.ci/run` of commit 36b69ed, the same circuits with 300 ns steps in the fifth order's 10 kHz single-integrator fixture, took 2013.2 s (33.6 minutes) and 207.1 core-minutes (12372.5 s user and 55.6 s sys). Every configuration ended SIGNOFF PASS: the third order's spec check took 968 s and its faults check 120 s, the fifth order's 605 s and 197 s, and each drawn block's configuration under a minute. Both figures are over the 30 minutes and 200 core-minutes of CI, against 1844.7 s and 188.2 core-minutes before the blocks were drawn.

The extractions are the cause. The whole filter's netlist at tt held 433 MOS and rppd devices and 614 capacitors with only gmc_int2 drawn, and holds 545 devices and 2,273 capacitors now (the ac bench's cells.spice of each run), because the drawn blocks carry their dummies and draw a device of m units as m devices, and their wiring adds some 2,150 capacitors. The psrr bench adds three whole-filter runs with their trim searches. The gmloop and bufloop benches on single cells save about 15 core-minutes against their whole-ladder runs. What would cut most has not been tried: row-end dummies only where a short device needs them (they are 26 of the 132 devices of each integrator), and one device for the units that need no common centroid. The row ci_time stays in signoff/pending with these figures.

## Operating points in 250 ns steps, and the CI time

The run folders of the `.ci/run` of commit 36b69ed showed where its time went. Every whole-filter bench that finds its trim code runs three operating-point transients of 150 µs (two codes of the search and the final code), and in 50 ns steps they took most of each run. The ac deck of that run at tt, rerun alone on the idle machine, took 77.2 s with 50 ns steps, 37.0 s with 200 ns, 23.7 s with 500 ns and 21.7 s with 1 µs, with the same cutoff (48.65302 kHz), stopband and passband gain to six digits (scratch runs of the run's own deck, not kept). The cmfb (124 to 142 s a corner) and model benches of the third order take their operating points the same way.

Larger steps are what the entry on the operating point from rest warned against. With vdd stepped at the first time point, 500 ns steps stopped mismatch sample 4 of the offset bench with a time step too small at node inp, while the other 19 samples and the ac, tone, noise and psrr decks at ss_cold and ff_hot ran (scratch reruns of that run's decks). The benches of the third order now bring vdd up through a supply filter (benches/include/supply_filter.sp: 20 Ω in parallel with 200 µH from the source, 100 nF to ground; poles at 2.8 and 7.2 µs, no overshoot, and the inductor a short at every operating point), as the fifth order's benches do with their own filter. With the filter and 500 ns steps, `signoff run signoff/apu_gmc_ladder.toml` met every row (spec check 689 s; 4718.9 s user for the whole run), but the one-input-cell fault's ac run at ss_cold stopped at its final operating point, again at node inp, so its faults check failed. That deck ran through at 100, 200, 250, 300 and 400 ns and 1 µs and stopped again at 500 ns; a plain transient from rest of the same point and an operating point of it alone at 500 ns both ran, so whether a step size stops depends on the deck's history, and a step that runs is no proof for the next circuit. The time hardly falls above 250 ns (44.5 s for that deck at 250 ns, 45.0 s at 400 ns and 44.8 s at 1 µs, against 65.8 s at 100 ns), so the third order now takes 250 ns steps. The KLU solver took adcthd at tt from 335.0 to 287.8 s but moved its THD from −92.91 to −92.18 dB, and is not used: in a 30 µs cut of that deck, 38.8 s of its 50.3 s of analysis was device evaluation and 9.4 s factoring and solving (ngspice's rusage).

Three benches changed with the filter:

- opsettle runs the same transient through the same filter in the same steps, and reads the circuit's own supply current through a 0 V source after the filter. Read at the source, the filter's own currents kept the supply current moving by more than 0.1 µA until 90.1 µs at tt (a whole run of the configuration in 250 ns steps, before the bench read the circuit's current); at the circuit it settles at 61.5 µs, and op_settle at tt is 70.65 µs (node 1's common mode) against 69.44 µs from the stepped supply (`signoff sim signoff/apu_gmc_ladder.toml opsettle --corner tt`).
- psrr divides the output by the ac voltage on vdd itself, since the filter stands between the source and vdd. Its figures stayed −75.08, −74.34 and −75.64 dB at tt, ss_cold and ff_hot (`.ci/run` below).
- startup sees the source's 10 µs ramp through the filter, which delays it by some 3 µs: 34.37, 32.69 and 35.70 µs at tt, ss_cold and ff_hot in the `.ci/run` below, against 31.24, 29.63 and 32.68 µs in that of 36b69ed (limit 100 µs).

The fifth order takes 250 ns steps in its trim search and its operating points as well (benches/ladder5/include/trim5.sp and ladder5.sp, through its own filter); its spec check took 591 s against 605 s and gave the same figures to five digits or more, because its time goes into its transients and its single-integrator fixture. That fixture still takes 50 ns steps in the 50 kHz range: with 250 ns, cmfb and cellloop stopped at every corner with a time step too small at node vdd (`signoff sim signoff/apu_gmc_ladder5.toml cmfb --corner CORNER --at low_range=0`).

`make signoff` now runs the two whole filters at once, each held by taskset to one half of the cores (signoff sizes its pool of runs to the cores that it may use), so that neither leaves cores idle while its last long runs finish, and then the four drawn blocks' configurations at once (62 s against about 125 s one after another); with fewer than four cores the whole filters run one after the other. Each configuration prints its own wall and CPU time.

The 16 crossing points have not been rerun with the filter and 250 ns steps.

The `.ci/run` of commit e5c351c (fresh clone, copy of shared/, empty HOME, 8 cores, /usr/bin/time around `.ci/run`) took 1609.0 s (26.8 minutes) of wall time and 178.9 core-minutes (10675.1 s user and 61.3 s sys), within the 30 minutes and 200 core-minutes of CI, against 2013.2 s and 207.1 core-minutes for 36b69ed. All six configurations ended SIGNOFF PASS and all four planted faults were caught. The third order took 1520.6 s on its four cores (spec check 1414 s, faults 106 s) and 5389.8 s user, the fifth order 1329.7 s and 4879.8 s user, and the four drawn blocks' configurations at once under 53 s each. Every row of the third order kept its figure of the run of 36b69ed to the printed digits except startup (above), op_settle (70.65, 64.92 and 76.22 µs at tt, ss_cold and ff_hot, against 69.44, 62.71 and 75.61 µs), adc_gain (−0.0044, −0.0048 and −0.0018 dB) and adc_thd (−92.14, −96.62 and −91.11 dB, against −92.47, −94.57 and −91.34 dB).

Core-minutes a bench in that run, from its run folders' times (one thread a run):

| Third order | core-min | Fifth order | core-min |
|---|---|---|---|
| adcthd (3 runs) | 20.1 | cellloop (6) | 16.2 |
| tone (13) | 14.7 | transient (3) | 15.3 |
| adcgain (3) | 14.0 | ac (6) | 15.3 |
| cmfb (3) | 8.4 | cmfb (3) | 13.3 |
| model (3) | 7.9 | rangechange (2) | 8.3 |
| offset (20) | 5.0 | stuck_centre_switch fault (3) | 7.5 |
| startup (3) | 4.9 | cmfb10 (3) | 5.8 |
| psrr (3) | 4.0 | | |
| ac (3) | 3.4 | | |
| noise (3) | 2.7 | | |
| one_input_cell fault (3) | 2.5 | | |
| supply, opsettle, gmloop, bufloop, bufslew, gm, bufcurrent and the shorted-segment fault | 2.5 | | |
| sum | 90.1 | sum | 81.8 |

The fifth order's 81.8 core-minutes are still over its 80 (signoff/pending). The same configuration took 4621.4 s user (77.0 core-minutes) in a `make signoff` of the same benches in the working tree a little earlier, so the two halves sharing the machine's cache cost some 5 %. Its single-integrator fixture in the 50 kHz range (cmfb and cellloop, 29.5 core-minutes) is what is left to cut, and its operating point failed at 250 ns.

## The same benches over the CI time

The `.ci/run` of commit 3ec98ca in a fresh clone with an empty HOME (all six configurations SIGNOFF PASS) took 2392.7 s (39.9 minutes) of wall time and 261.4 core-minutes (15606.9 s user and 75.8 s sys, /usr/bin/time around `.ci/run`), where the runs of e5c351c and 97a7b82 took 25.0 to 27.4 minutes and 165.0 to 179.7 core-minutes. No circuit or bench changed in between; only documents and the copy of the locked limits of gmc_int1 and gmc_int3. The third order took 7825.1 s user against 5389.8 s (1.45 times), the fifth order 7018.3 s against 4879.8 s (1.44 times), and the drawn blocks' configurations 50.3 to 98.3 s of wall time each, where each had taken under 53 s. The `.ci/run` of dee079e just before took 39.4 minutes and 260.6 core-minutes. No other process of this project ran during either run, and vmstat read about 1 % steal time since boot just after the first of them; the machine's cores are an Intel Xeon at 2.00 GHz, and the CPU of the earlier runs was not recorded. So the same work took about 1.45 times the CPU on this machine. The `.ci/run` of commit 288326d (documents only after 3ec98ca), in a fresh clone with a copy of the shared folder and an empty HOME, again ended with all six configurations at SIGNOFF PASS and took 2712.1 s (45.2 minutes) and 297.2 core-minutes (17751.6 s user and 81.3 s sys): the third order 8971.0 s user (1.66 times that of e5c351c), the fifth order 8103.6 s (1.66 times, 135.5 core-minutes with sys). The `.ci/run` of commit 24e3d94 (the capacitor arrays' Metal5 straps 0.31 µm longer, the same benches), in the same way, ended with all six at SIGNOFF PASS in 1537.5 s (25.6 minutes) and 171.6 core-minutes (10225.6 s user and 68.3 s sys): the third order 5113.0 s user, the fifth order 4730.0 s (79.2 core-minutes with sys). Two `.ci/run`s of commit 1281b74 (documents only after 24e3d94), made the same way one session apart, both ended with all six at SIGNOFF PASS: the first in 1478.2 s (24.6 minutes) and 164.9 core-minutes (9830.5 s user and 61.8 s sys), the fifth order 75.1 core-minutes; the second in 2478.8 s (41.3 minutes) and 273.5 core-minutes (16327.9 s user and 81.8 s sys), the third order 8203.4 s user, the fifth order 7599.1 s (127.1 core-minutes with sys), with no other process of this project running and /proc/stat showing about 0.1 % steal time since boot. The same commit took 1.66 times the CPU in the second run. No bench was cut for it; ci_time and ladder5_ci_time stay in signoff/pending with these figures, since four of the six runs from dee079e to 1281b74 were over.

## The locked limits of gmc_int1 and gmc_int3

The lock check of every configuration failed in the `.ci/run` of commit dee079e: the locked set had gained signoff/gmc_int1.limits.toml and signoff/gmc_int3.limits.toml, and the project held no copy. Both give the three corners and the cmfb_phase_margin row that gmc_int1.toml and gmc_int3.toml carried themselves. Fix: the copies are committed and included, as for gmc_int2, and the two configurations no longer repeat the corners and the row; no limit changed.

## Fifth order

The entries below belong to gmc_ladder5, the fifth-order ladder with its 10 kHz range. Figures name the bench, corner and range that made them (schematic netlists, `signoff sim signoff/apu_gmc_ladder5.toml BENCH --corner CORNER --at low_range=RANGE`, where low_range 1 is the 10 kHz range).

## The first range lines did not settle in the operating-point transient

The first gmc_range joined each range line to its bias line through a pass device of w=0.5u l=40u. After the 150 µs operating-point transient of the first ac run at tt in the 50 kHz range, vbp_r was still 53 mV above vbp (2.193 against 2.140 V, a scratch rerun of that run's deck), so each cell's four tail range units carried 1.96 µA where 2.43 µA was meant, the feedback devices 1.63 µA where 2.0 µA was meant, and every node's common mode sat 0.10 V above vcm, so the common-mode check stopped the bench. A long pass device takes tens of microseconds to charge some 20 pF of range-unit gates, which is the point of a weak join, but the operating point comes from a transient from rest and has to settle too. With pass devices of l=4u the same deck settled with vbp_r within 0.2 mV of vbp and every node within 12 mV of vcm. The pass devices are now l=4u. Whether they keep the bias lines still enough at a range change is not known yet (the entry on the range change below).

## The common mode of the whole ladder oscillated in the 10 kHz range

In the first whole-ladder transient from rest in the 10 kHz range (a scratch deck of the ac bench's netlist at tt), every node's common mode swung together between about 0.6 V and 1.7 V, with a period near 80 µs, and never settled. The differential voltages stayed at zero. Each integrator alone, with its input nodes held at vcm, settled, and so did nodes 1 and 2 together in the 50 kHz range, while nodes 1 and 2 together in the 10 kHz range oscillated the same way, so the loop runs between neighbouring nodes.

A cell turns a common-mode move at its inputs into output current, because its sources follow its gates and every source carries the capacitance of the 40-segment rppd string, the input device's well and the tail cascode's drain. The charging current comes out of the feedback device, and the output mirror copies it into the next node, with the same sign on a crossed connection. That transadmittance is capacitive, so it stays the same in both ranges, while each node's CMFB pulls back with a fifth of its 50 kHz strength in the 10 kHz range. Node 1 and node 2 then drove each other.

Two changes each stopped it in the two-node scratch deck: CMFB compensation capacitors five times larger, or 1 pF from each side of both nodes to ground. gmc_cmfb is shared with the third order, so the fix is a capacitor from each side of every node to vss in its integrator. With 0.25, 0.5 and 1 pF a side on all five nodes, the whole ladder in the 10 kHz range settled within 100 µs of rest in each run, at the same voltages. The integrators carry 0.5 pF a side (18.3 µm cap_cmim). The grounded capacitors add a quarter of their value to each node's differential capacitance, which the main capacitors take back.

Note that the single-integrator loop benches cannot see this loop, because each holds the nodes that feed its integrator at vcm. The whole-ladder benches can, because every one of them checks after its operating point that each node's common mode is within 50 mV of vcm, which is how it was found (the ac bench at tt in the 10 kHz range stopped with node 1 at 0.51 V from vcm).

## The range cell's currents

Each PMOS unit of the first cut was sized at 0.9 of the bias unit's W/L for 0.6 µA, but behind its cascode it carried 0.633 µA (the third order's cascoded units show the same, design note on the buffer's budget), so the first cut drew 169.8 µA at tt in the 50 kHz range against 170 µA (ac bench at tt). The tail units are now 3.41 µm wide (5.12 µm for the always-on unit, which is 1.5 times longer), which gave 160.3 µA (ac bench at tt), and 162.4 µA once node 1 had its second CMFB amplifier (`.ci/run` of commit ff9c1a8).

With the tails trimmed, the output sources at 0.6 of the cmc diode's W/L delivered the mirrors' current only with the CMFB's diode at 0.658 µA, while its pairs balance near 0.70 µA, so every node sat 30 mV above vcm in the 50 kHz range and 40 mV in the 10 kHz range (ac bench at tt, with 50 mV allowed). The output sources are now 0.56 of the diode's W/L, and a scratch rerun of that deck put V1 within 0.9 mV of vcm in the 50 kHz range.

## Operating points in 100 ns steps

The third order finds its operating points by a transient from rest in steps of at most 50 ns, chosen because 100 ns steps stopped one of its mismatch samples. At 50 ns the operating points took most of every fifth-order run. The ac bench in each range with 100 ns steps in the 50 kHz range and 500 ns in the 10 kHz range gave the same cutoff, stopband and passband gain to seven digits as with 50 and 250 ns, in about a third of the time (85 s and 90 s against 257 s and 272 s, the latter under a heavier load). 500 ns steps later stopped a transient from rest in the 10 kHz range with a time step too small (a scratch deck at tt), so both ranges now use 100 ns. The shared trim search takes its steps and length from two variables that a deck may set, trim_op_step and trim_op_time, and keeps the third order's 50 ns and 150 µs when they are not set. The fifth order's search uses 100 ns and 150 µs. The loop benches' fixture of one integrator uses 50 ns in the 50 kHz range, because with 100 ns its operating point failed at ss_cold for some of the integrators (cmfb bench in a whole run of the configuration).

A transient from rest of the whole ladder at tt (a scratch deck of the ac bench's netlist, code 3) settled to 0.1 mV on every node's common mode and 0.1 µA on the supply within 191 µs in the 50 kHz range and 81 µs in the 10 kHz range, so the benches' own operating points run 250 µs and 200 µs. The 50 kHz range is the slower one, because vbp and vbn then drive the gates of every range unit as well. Note that 250 µs is 1.3 times the slowest settling, not the twice that the third order keeps.

## Flicker noise of the 10 kHz range

With plain units the 10 kHz range gave 184.4 µVrms from 100 Hz to 10 kHz at tt (ac bench), against 137.9 µVrms in the 50 kHz range, as design review F3 predicted. The gmnoise block bench (one gmc_gm_range with its outputs held, .noise of the output current referred to the input, each device's flicker and white parts read from the kit's PSP model) found the cell's input-referred 1/f corner at 3.33 kHz at tt and 3.77 kHz at ss_cold in the 10 kHz range, set by the output mirrors and feedback devices (7.1 kHz each), then the input loads, tails and output sources (1.1 to 1.3 kHz). The input pair set under 5 % of the flicker.

Growing every always-on unit four times in area (twice the W and L of a range unit) and the feedback devices and mirrors sixteen times brought the cell's corner to 0.35 kHz at tt and 0.39 kHz at ss_cold, but it put 576 µm² of gate on each loop node da where 144 µm² had been. The cell's Gm then fell 3 dB at 1.1 MHz instead of 5.5 MHz in the 50 kHz range (gm bench at tt), code 3 moved from 51.4 to 56.2 kHz at tt in a scratch run of the ladder, and the trim search ran to code 5, where the operating point failed. The sizing that was kept grows the tails, loads and output sources by 1.5 in W and L and the feedback devices and mirrors by 2, with 230 µm² on da. It gave the tail a corner of 0.58 kHz and the load 0.55 kHz in the 10 kHz range at tt (gmnoise bench), and the ladder 136.9 µVrms in the 10 kHz range and 132.3 µVrms in the 50 kHz range at tt (ac bench), so the row is met with the corner near 1 kHz rather than 0.4 kHz.

## Node 1's common-mode loop

cmc of node 1 drives the output sources of five cells, two input cells, two termination cells and the cell fed from V2, and each output source is one always-on unit and four range units, 282 µm² of gate a side. With one gmc_cmfb the loop of node 1 kept 49.9° at tt in the 50 kHz range (cmfb bench), and the pole of its cmc diode set it. Two gmc_cmfb in parallel on node 1, which double the diode's transconductance on the same gates, give 57.4° (the same bench). They add 2 µA of supply.

In the 10 kHz range the loops of nodes 1 and 5 start near −180°: the termination cells' positive common-mode feedback outweighs the CMFB, which carries a fifth of its 50 kHz transconductance, so each loop has a right-half-plane pole below 1 Hz, as the third order's loops had before its tail cascodes (the entry on the termination cells). The cmfb10 bench judges them from that start phase. Their margins at tt were 27.8° (node 1), 43.7° (node 2), 50.0° (nodes 3 and 4) and 44.3° (node 5) with one amplifier on node 1 (the cmfb10 loops, computed from that run's records). A pole near 20 kHz, which the 50 kHz range does not show, sets them. Scratch probes of node 1 alone (the bench's own deck cut to node 1) gave:

| Node 1 | 50 kHz range (°) | 10 kHz range (°) |
|---|---|---|
| one gmc_cmfb, 0.5 pF a side to vss | 50.0 | 27.5 |
| one gmc_cmfb, 2 pF a side | 51.8 | 34.1 |
| two gmc_cmfb, 0.5 pF a side | 57.4 | 38.3 |
| two gmc_cmfb, 2 pF a side | | 44.2 |
| two gmc_cmfb, 4 pF a side | | 49.0 |

With two amplifiers on node 1 the row cmfb_phase_margin_10k was missed at tt, at 37.8° (cmfb10 bench).

The loop has the same shape in both ranges, which the 50 kHz figures above did not show. Above its first pole the loop falls at 20 dB a decade, bends down near 20 to 30 kHz, and recovers above about 300 kHz, where the amplifier's Miller capacitors (0.5 pF from each output to cmc) lead the phase. At tt its phase was −112° at 25 kHz in the 50 kHz range and −117° in the 10 kHz range (node 1, cmfb and cmfb10 records of main 067891f). In the 50 kHz range the loop crosses near 730 kHz, above that recovery. In the 10 kHz range the output sources carry a fifth of their current, the loop crosses near 185 kHz, and the phase is at its lowest there (−143° at 160 kHz). The grounded capacitors of the table lower the crossover further into that dip and help little.

A second Miller capacitor of the amplifier's own value, from each side of the node to cmc_amp in the integrator, moves the phase lead down by half, since gmc_cmfb is shared with the third order. In scratch probes of single nodes at tt in the 10 kHz range, 0.5 pF a side gave 51.3° on node 1, 61.8° on node 2 and 63.8° on node 5, and 1 pF a side on node 1 gave 60.3°. Every node now has a second pair (1 pF a side on node 1, 0.5 pF on the others). The pair adds half its value across the node, so each main capacitor is smaller by that much (node 1 6.85 pF, nodes 2 and 4 9.66 pF, node 3 12.05 pF, node 5 3.29 pF). With them the worst node (node 1) keeps 60.3° at tt, 63.4° at ss_cold and 56.6° at ff_hot in the 10 kHz range (cmfb10), and 66.8°, 68.0° and 65.6° in the 50 kHz range (cmfb), where it had 57.3°, 59.6° and 54.4° (`signoff sim` of each bench at each corner with the cells of commit 6c5b9e6). The cutoff at tt moved from 51.30 to 51.41 kHz at the same code 3, and the noise and supply current did not move (ac bench at tt in both ranges, the same commit).

## The range change

The rangechange bench runs a 1 kHz full-scale tone, toggles the range pin once and prints the settling of the output and of every node's common mode and the largest move of the four bias lines. At first ngspice stopped with a time step too small within a microsecond of the toggle, at tt in both directions, and named node inp, with the pin driven by a 100 ns edge straight from a source and with a 1 µs edge through 100 Ω. With the buffer of the centre-switch gates made slow (w=1u l=10u), the change from the 10 kHz range into the 50 kHz range ran through and settled in 53.4 µs at tt, but the bias lines moved by up to 507 mV (vbn), 1367 mV (vbnc), 385 mV (vbp) and 437 mV (vbpc) as the l=4u pass devices joined the range lines, which is the failure of design review F4, and the change into the 10 kHz range still stopped at the toggle (`signoff sim signoff/apu_gmc_ladder5.toml rangechange --corner tt`, commit ff9c1a8).

Cause: a pass device switched by the range pin shares the gate charge of four units of every cell (some 20 pF a line) with its bias line in one step, and in the other direction the rails pulled the range units off at full strength, so every cell's currents jumped at once and each node's common mode ran to a rail faster than its CMFB could follow; the solver stopped on that jump.

Fix: gmc_range now changes the range lines at a small fraction of a unit's current in both directions and never joins them to the bias lines with any charge to share. After a change into the 50 kHz range, a replica leg of each bias diode drives its range line for about 130 µs (the feedback cascode line vbnc_r and the tail line vbp_r at once, the load line vbn_r about 12 µs and the output-source cascode line vbpc_r about 15 µs later, so the loads never outrun the tails), the legs let go at the replica level, and weak joins (about 0.5 to 4 µS, well below each bias diode's gm) hold the lines at rest. After a change into the 10 kHz range the joins open within 4 µs, and each line is pulled to its off rail through a current-limited clamp whose gate is ramped by a small bias current, the loads first, then the tails, then the cascode lines. No current flows in either range at rest. The centre-switch buffer is slower still (l=30u and 60u), about 1 µs edges.

With that cell the range change at full signal settled at tt in 108.0 µs into the 10 kHz range (output 108.0 µs, common mode 39.0 µs) and in 91.9 µs into the 50 kHz range (output 55.4 µs, common mode 91.9 µs), against 500 µs, and the bias lines moved by at most 23.6 mV (vbpc) and 14.7 mV (vbpc) (`signoff sim signoff/apu_gmc_ladder5.toml rangechange --corner tt --at low_range=0` and `=1` with the cells of commit cd745bc). At the end of each run the range lines sat within 0.5 mV of their bias lines in the 50 kHz range and at their rails in the 10 kHz range.

In the `.ci/run` of commit 4ab61a6, with the benches' supply filter of the entry on the operating point from rest, the change settled in 107.9 µs into the 10 kHz range and 91.8 µs into the 50 kHz range at tt, and the bias lines moved by at most 18.8 mV (vbpc) and 15.2 mV (vbpc). vbp moved by 10.1 and 7.5 mV there against 1.1 and 2.1 mV from the step supply, because the filter's 100 Ω carries the change of supply current for some 100 µs and vbp is set from vdd.

At the other corners, in single runs of the range_change_corners row of `make ladder5-full` (`signoff sim crossings/ladder5_full.toml rangechange --corner CORNER --at low_range=RANGE`, the same cells), the change settled at ff_hot in 213.0 µs into the 10 kHz range and 87.1 µs into the 50 kHz range (benches before the supply filter of the next entry but one), and at ss_cold in 146.0 µs into the 50 kHz range (with the filter). At ss_cold the change into the 10 kHz range stopped with a time step too small at the toggle, 0.39 µs into the pin's 1 µs edge, with the step supply and with the filter alike, so that row is not met there and stays in signoff/pending under ladder5_full.

## The start-up missed its 100 µs through the replica legs

The replica-leg cell first brought the range lines up at power-up through the same legs, with the timer's capacitor to vdd so that it started high. The legs carry 0.04 to 0.4 µA, so vbn_r reached 0.96 V only at 100 µs, every node's common mode stayed more than 100 mV off vcm until about 90 µs, and the start-up in the 50 kHz range took 126.6 µs against 100 µs (transient bench at tt, commit 0aec534). With the timer's capacitor to vss, and only the weak joins at power-up, the common mode was still 1.2 V off at 200 µs (a scratch rerun of that bench's deck). The cell now has a power-on timer: a node por that follows vdd up through 3 pF and falls at 0.11 µA once vbn is up, which closes four l=4u joins, the first cut's, for some 140 µs after a supply ramp in the 50 kHz range only. The timer's capacitor of st goes to vss, so the legs stay off at power-up. por rests at vss, so a range change never closes those joins. The start-up then took 76.7 µs at tt in the 50 kHz range (71.4 µs with the first cut's joins), and 65.6 µs in the 10 kHz range against 500 µs (transient and transient10 benches at tt, commit cd745bc), and the range change gave the figures above.

## The operating point from rest in the 10 kHz range

With the replica-leg range cell, the operating-point transient from rest stopped at its first time point at ss_cold in the 10 kHz range, with every node at NaN, in the ac bench, the tone of transient10 and the rangechange bench (`signoff sim` of each at ss_cold with low_range=1, commit cd745bc), while the same benches ran at tt and ff_hot. Scratch decks of that operating point (the transient10 deck at ss_cold cut to its tone's operating point) gave:

| Range cell in the deck | 20 ns | 50 ns | 100 ns | 200 ns |
|---|---|---|---|---|
| replica legs and power-on joins (commit cd745bc) | stopped | ran | stopped | ran |
| the same with its clamp gates' capacitors to the other rail | stopped | ran | stopped | ran |
| the same without its join gates and weak joins | stopped | ran | ran | ran |
| the first cut's pass-device cell (commit 361665f) | stopped | ran | ran | ran |

So the first step from rest is fragile in the 10 kHz range whatever the range cell holds, and the new cell only moved the 100 ns step onto a failing point. Cause: the transient starts from every node at 0 V with the supply at full value, so at the first time point vdd steps from 0 V to its full value under every device at once, and ngspice does not limit the Newton steps of the kit's OSDI devices, so the first iterates can run off to where the models give NaN (the entry on Newton from rest above; a warning of the rppd model on a segment of one input cell's chain came with some of the failures). Raising itl4 to 100, shunts of 0.1, 1 and 10 nS a node instead of 1 pS, 1 and 10 fF from every node to ground (cshunt), gmin of 0.1 nS, trapezoidal integration, the KLU solver, optran's supply ramp (its sixth argument at 10 and 20 µs, with a constant supply source as well) and a reference current that cannot drive its node above vdd all still stopped at 100 ns.

Three bench-side ways round it were tried and dropped, because each failed somewhere else:

- 50 ns steps in the 10 kHz range ran the ac bench at all three corners and the tone at ss_cold, but stopped the rangechange bench's operating point at tt, which ran at 100 ns.
- Gmin and source stepping before the transient (`optran 0 1 1`), both of which failed and left the transient their last state, ran the rangechange bench at tt but not the ac bench at ss_cold.
- A retry inside the deck over 100, 200 and 50 ns steps ran the ac bench at ss_cold through at 50 ns, with a cutoff of 9.823 kHz, but `signoff sim` counted the run as failed from the failed attempts' error lines, so a deck takes one step size.

Fix: the benches' source now feeds vdd through a supply filter in benches/ladder5/include/ladder5.sp, 10 mH in parallel with 100 Ω from the source and 10 nF from vdd to ground, so that in the operating-point transient vdd rises over about 1 µs instead of stepping at the first time point. The inductor is a short at every operating point. With it every failing case above ran at 100 ns: the ac bench in the 10 kHz range at tt, ss_cold and ff_hot (cutoffs 10.293, 9.823 and 10.004 kHz, as from the step supply to four digits), the rangechange bench at tt each way (91.8 and 107.9 µs), the tone and start-up of transient10 at ss_cold (−84.2 dB, 70.8 µs) and the transient bench at tt (start-up 77.4 µs against 76.7 µs from the step supply) (`signoff sim` of each bench with the cells of commit cd745bc). The supply current in the 10 kHz range at tt came out 49.43 µA against 49.79 µA from the step supply; it is read at the end of the 200 µs operating-point transient, so the two starts leave that transient 0.36 µA apart. The loop benches' single-integrator fixture showed the same fragility the other way round. From the step supply, with the present cells, cmfb at ss_cold in the 50 kHz range stopped at its first time point on every node, while cmfb10 and cellloop ran at all three corners in the 10 kHz range (60.33°, 63.37° and 56.57°; 76.58°, 77.45° and 76.06° at tt, ss_cold and ff_hot). Through the supply filter, cmfb and cellloop ran at all three corners in the 50 kHz range (66.96°, 68.09° and 65.67°; 70.00°, 70.29° and 69.78°), but cmfb10 and cellloop stopped at tt and ff_hot in the 10 kHz range (`signoff sim` of each, the same cells). So the fixture feeds vdd through the filter in the 50 kHz range only, with the operating-point transient there cut from 250 to 150 µs, which gave the same margins at tt (66.96° for cmfb, 70.00° against 70.01° for cellloop) and whose range-line check still stops a run where a line has not joined its bias line.

None of this removes the cause: a change anywhere in the circuit or the benches can move a first time point onto a failing one again, and the whole run of the configuration is where that shows.

## The single integrators' operating point in the 10 kHz range after the buffer change

gmc_buf is shared, and the fixture of the fifth order's single-integrator loop benches loads node 5 with it. Once its output capacitors were 0.2 pF, the cmfb10 bench stopped at tt in the first `.ci/run` with every block drawn (commit 440d6f3): the operating-point transient from rest in 250 ns steps ended with a time step too small and NaN on every node, as the entry on the operating point from rest in the 10 kHz range foresaw for any change of circuit. In single runs at tt 200 ns steps stopped the same way, and the supply filter of the 50 kHz range ran for several minutes without finishing, while 300 ns steps for the same 300 µs gave 60.33°, 63.37° and 56.57° for cmfb10 and 76.58°, 77.45° and 76.06° for cellloop in the 10 kHz range at tt, ss_cold and ff_hot, the figures of the run before the change (`signoff sim signoff/apu_gmc_ladder5.toml BENCH --corner CORNER --at low_range=1`). The fixture now takes 300 ns steps in the 10 kHz range.

## CI time of the fifth order

One ac bench of the fifth order, timed alone in each range before its configuration was written, took 85 s in the 50 kHz range and 90 s in the 10 kHz range at tt with 100 ns operating-point steps (`signoff sim`, two at once, entry above). The first cut's decks, one for each of ac, noise, tone and start-up, searched the trim code once each, so the response, noise and supply share one bench now, and the start-up and the tone another.

The `.ci/run` of commit ff9c1a8 in a fresh clone with an empty HOME passed in 2758 s of wall time and 195.4 core-minutes (user plus sys) on 8 cores. Other simulations of the design ran on the machine for most of that time, so both figures are high. The spec checks took 1353 s for the third order and 1039 s for the fifth, and the fifth order's faults check 186 s. The table gives each fifth-order bench's runs in that run, from the times of their run folders, with the load of the machine in them.

| Bench | Runs | Minutes of all its runs |
|---|---|---|
| ac (response, noise, supply) | 6 | 43.3 |
| transient (start-up and 5 kHz tone) | 3 | 28.4 |
| cmfb (50 kHz range) | 3 | 18.9 |
| cmfb10 (10 kHz range) | 3 | 6.5 |
| cellloop | 6 | 18.7 |
| rangechange | 2 | 9.8 |
| faults (cutoff_10k at three corners) | 3 | about 9 |
| fifth order in all | 26 | about 135 |

The same way of counting gives the third order's spec check 164 core-minutes in that run, against 92 core-minutes for a whole earlier `.ci/run` of the third order alone, so the load of the machine roughly doubled every figure. The fifth order's share of about 135 counted minutes is over the 80 core-minutes that the plan allows it, the 2758 s is over the 40 minutes, and the whole 195.4 core-minutes is within 200 only narrowly.

The `.ci/run` of commit 4ab61a6, in a fresh clone with an empty HOME and with nothing else running on the 8-core machine, passed in 1818.7 s (30.3 minutes) of wall time and 180.8 core-minutes (10795.2 s user and 55.3 s sys, /usr/bin/time around `.ci/run`). All three configurations ended SIGNOFF PASS. Counted the same way, from the times of the run folders, the third order's runs took 88.4 minutes, gmc_int2's 1.7 and the fifth order's 89.4, 179.5 in all against the 180.8 measured, so the count stands for core-minutes. The fifth order's runs in that run:

| Bench | Runs | Minutes of all its runs |
|---|---|---|
| ac (response, noise, supply) | 6 | 19.3 |
| transient (start-up and 5 kHz tone) | 3 | 16.4 |
| cmfb (50 kHz range) | 3 | 11.4 |
| cmfb10 (10 kHz range) | 3 | 6.0 |
| cellloop, both ranges | 6 | 17.4 |
| rangechange, each way at tt | 2 | 7.7 |
| faults (cutoff_10k at three corners) | 3 | 11.2 |
| fifth order in all | 26 | 89.4 |

A second `.ci/run`, of commit 77bcf9b (the same circuits and benches, later documents only), in a fresh clone with a copy of the shared folder and an empty HOME, passed in 1844.7 s (30.7 minutes) and 188.2 core-minutes (11231.8 s user and 58.2 s sys), again with all three configurations at SIGNOFF PASS.

The whole run is within its 40 minutes and 200 core-minutes, but the fifth order's 89.4 core-minutes are over the 80 that the plan allows it, so the row ladder5_ci_time stays in signoff/pending with that figure. Where the minutes go was not measured run by run. Each of the 14 whole-ladder runs (ac, transient, rangechange and the three faults runs) repeats the trim search at its corner, two or three operating points of 150 µs and their ac sweeps, and each loop bench finds one operating point per loop; sharing the trim code between the benches of a corner is the change that would cut most, and it has not been tried.

## The noise row at ss with slow passives, 85 °C and 3.6 V

At the crossing point ss_wcs_85_3v6 (ss process, rppd, cap_cmim and hbt at wcs, 85 °C, 3.6 V, the trim code found at 27 °C and 3.3 V in the 50 kHz range and held) the fifth order's noise row fails in both ranges. The third order at the same point stays within its row. Cause: the thermal noise of the 400 kΩ rppd strings and of the cells, which rises with slow rppd and with temperature. No fix is in the circuit yet. At a fixed cutoff, the noise of a Gm-C ladder falls as its capacitors grow, so a fix would lower R and raise the capacitors by the same factor. That costs area and the cell current that carries the signal through R, and the 50 kHz range's supply current is already near its row. This crossing point is not in any configuration of the project, and the fifth order's other crossing points have not been run (signoff/pending, ladder5_crossings).
