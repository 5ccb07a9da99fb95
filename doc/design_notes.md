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

## The buffer without its quarter tail unit stopped the switched-load transient

In the whole filter the buffer with the quarter unit draws 6.18 µA at tt (supply bench, 73.28 µA against 67.1 µA without the buffer), because each tail unit carries 0.70 µA at the buffer's drain voltage instead of 0.667 µA. Without the quarter unit and with 0.25 pF at the output, the buffer drew 5.76 µA (72.86 µA in all) and bufloop still gave 65° or more at every corner, but adcload stopped with a time step too small at tt (in the transient at 51 µs) and at ff_hot (in the operating-point transient). That variant was withdrawn, and the buffer keeps the quarter unit and 0.3 pF. The 0.18 µA above the buffer's 6 µA budget is still open.
