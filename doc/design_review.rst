Design review
=============

The plan of the ladder was reviewed before any circuit was sized, and a second reading of the plan added case R1. The first circuit and the revised plan (output buffer, drawn gmc_int2, planted faults) were then read again, which added cases RV1 to RV5 and AR1 to AR3. The drawing of every block in the signal path added cases L1 to L3. Each finding below is a case that breaks the plan, worked from the specification, the plan and, for the later cases, the first circuit. The table gives the fix taken into the design and the bench or run that covers it. Figures come from the whole run of the README table (``signoff run signoff/apu_gmc_ladder.toml`` with gmc_int2 extracted) unless a block run is named. The gm figures come from ``make gm`` and the trim switch figures from ``make trim``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - An NMOS input pair has its bulk at vss, so the source follows the gate by 1/n and Gm is about 0.83 of 2/R. With capacitors sized for 2/R the cutoff lands near 42 kHz at code 3 and below 45 kHz at code 0 at ss_cold.
     - serious
     - PMOS input devices, each in its own n-well tied to its source. vcm is 1.2 V for their headroom. The node capacitors were sized from the simulated Gm of gmc_gm at tt. Cascodes give the feedback device and its mirror equal drain voltages.
     - gm bench: Gm·R/2 is 0.9989 at tt, 0.9991 at ss_cold and 0.9987 at ff_hot (``make gm``). cutoff row.
   * - DR2
     - After a supply ramp a node with no live cell can rest at a rail, and source stepping can find the same state.
     - serious
     - cmc steers the whole output source of every cell on its node, so every node is pulled back by its own cells. Every whole-filter bench checks after its operating point that each node's common mode is within 50 mV of vcm and prints no figure otherwise.
     - startup row (ramp from 0 V, no ``.nodeset`` or ``.ic``): 32.7 µs worst. The check caught a false operating point once (see the design notes).
   * - DR3
     - A three-step binary search ends on the bracketing code, not the nearest, so the residual after trim is a full 8.3 % step.
     - serious
     - The shared trim search measures the other bracketing code too and keeps the nearer one in log frequency.
     - every whole-filter bench prints trim_code and both bracketing cutoffs. At rppd and cap_cmim +7 % (crossing point tt_rc_plus7) the search measured 50.22 kHz at code 1 and 46.62 kHz at code 2 and kept code 1 (design notes, crossing runs).
   * - DR4
     - With single current-source devices at L = 10 µm the flicker noise alone exceeds the 150 µVrms limit.
     - serious
     - The current sources off the loop node are long devices: each tail is 240 µm² (three w=4u l=20u units), each output source 160 µm² and each input load 40 µm² at L = 20 µm. The feedback device and its mirror are 48 µm² each, which keeps the loop crossover in the MHz range.
     - noise row: 124.1 to 128.4 µVrms. gm_loop_phase_margin row: 63.0° worst.
   * - DR5
     - A lost cascode as a planted fault moves no row, so the fault check would fail.
     - serious
     - The planted faults are the input transconductor built from one cell, one rppd segment of gmc_gm shorted, and a broken connection in the layout script.
     - the faults check: one_input_cell fails passband_gain, open_degeneration_jumper fails lvs. The shorted segment is not built yet (listed in signoff/pending).
   * - DR6
     - The noise estimate left out the source that loads each input device.
     - moderate
     - The input-load device follows the same overdrive rule as the other sources.
     - noise row.
   * - DR7
     - A trim unit has a switch at each plate, so 2·Ron·C of the 1.41 pF unit costs 1 to 2 % of node loss at codes 6 and 7, which ff_hot uses.
     - moderate
     - Every series switch is below 11 kΩ for the 1.41 pF unit, scaled for the others. The trim bench at ss_cold over 0.88 to 1.52 V gives 0.68, 1.35 and 2.70 kΩ for bits 2, 1 and 0, an off capacitance of 1.3 % of a unit, and 4kTR within 0.1 % for a 600 kΩ rppd string with every switch on (``make trim``).
     - trim bench; cutoff row at ff_hot.
   * - DR8
     - Near cutoff the cells fed by V1 swing ±67 % of their feedback current at full scale, and the local loop's crossover rises at the peak current.
     - moderate
     - gmloop judges the loop at rest and with V1 held at its full-scale peak (0.63 V differential) of either sign, and prints the worst. The overload-recovery run is ``make overload``.
     - gm_loop_phase_margin row (rest and both peaks); ``make overload`` (design notes).
   * - DR9
     - The offset stretch row needs about 0.15 % matching of every source, far beyond the sizes used.
     - moderate
     - None. The stretch row stays printed with its figure.
     - offset_sigma stretch row, 20 samples: 8.89 mV in the last whole run (listed).
   * - DR10
     - A 2 % loss moves the cutoff −2.8 % only when it is on every node, −0.7 % on one node alone.
     - moderate
     - Every node's output resistance is above 100 R, which the cascoded outputs give.
     - cutoff and passband_gain rows.
   * - R1
     - The ADC's sampling capacitor is switched, not fixed. An ADC that resets it to vcm and samples at 400 kS/s draws 0.4 µS on average from node 3 beside G = 1.667 µS, and the gain at 1 kHz fell to −1.0 dB in a transient of the unbuffered ladder.
     - serious
     - gmc_buf between node 3 and the pins (case RV1).
     - adcgain and adcthd benches (once one adcload bench), rows adc_gain and adc_thd.
   * - RV1
     - The same case on the revised plan: no circuit yet stood between node 3 and the switched capacitor.
     - serious
     - gmc_buf, two PMOS-input followers with cascoded tails of four and an eighth units, 5.8 µA, 0.3 pF at each output so the loop is stable with the ADC capacitor off. C3 was resized without the ADC load, and all three main capacitors were then scaled to centre the trim range with gmc_int2 extracted (51, 72.6 and 51 µm a side).
     - bufloop (row buffer_phase_margin, capacitor on and off); adcgain and adcthd with the ADC's hv MOS track and reset switches at 400 kS/s (rows adc_gain and adc_thd); bufcurrent and bufslew (rows buffer_current, at most 6 µA, and buffer_slew, at least 1 V/µs).
   * - RV2
     - The operating-point transient from rest stopped at its first step with NaN on every node at a legal point outside the three corners.
     - serious
     - The cause is a cliff in the rppd model: far iterates pinch a segment's body off and leave the chain's inner nodes with no conductance (rppd bench). The transient from rest is kept, with a 1 pS shunt on every node and the cascoded tails. It runs 150 µs, about twice the slowest settling from rest (74.6 µs over the 16 crossing points with 50 ns steps). The benches bring vdd up through a supply filter over a few microseconds, and the steps are held to 250 ns; with vdd stepped at the first point, 100 and 500 ns steps each stopped in one mismatch sample, and through the filter 500 ns still stopped one fault run (design notes, operating points in 250 ns steps).
     - ac bench at all 16 crossing points (design notes); the common-mode check in every whole-filter bench; opsettle (row op_settle, at most 100 µs, and at the 16 crossing points in the design notes).
   * - RV3
     - The termination cells of nodes 1 and 3 fed their own common mode back positively through the tails' output conductance, which put a right-half-plane pole in those CMFB loops.
     - moderate
     - A PMOS cascode on each tail. The common-mode gain of node 3 fell from 7.9 to 0.42 at tt, and the loops now start near 0°.
     - ``make cmgain`` at every corner; cmfb row with no declared start phase.
   * - RV4
     - gmc_gm gave no reason beside its devices' sizes.
     - moderate
     - Every device of every cell has its reason beside it.
     - reading of cells/.
   * - RV5
     - m= on kit devices was suspected of giving wrong mismatch.
     - none
     - The kit's mismatch divides the draw by the square root of m·W·L, so one draw of the right size is correct for a device that stays together.
     - none needed.
   * - AR1
     - The shorted-segment fault, aimed at the cutoff, is absorbed by the trim search and fails no row once gmc_int2 is extracted.
     - serious
     - Aim it at the gm block bench, made a row of the project's own (gm_ratio, Gm·R/2 within 1 % of one at every corner).
     - the faults check (fault shorted_segment fails spec:gm_ratio); on the patch at tt Gm·R/2 was 1.1415 and the model's Gm moved from 3.3165 to 3.7902 µS, both by 8/7 (design notes).
   * - AR2
     - The loop probes named nets and instances inside gmc_int2, which the flat extraction does not keep.
     - serious
     - Every integrator brings cmc_amp and cmc out as ports, joined in gmc_ladder, and each node's loop is broken there. The local loop of gmc_gm is judged on a schematic cell connected as node 1's termination and held at V1's full-scale peak, and the buffer's loop on a schematic gmc_buf that its fixture brings itself.
     - cmfb, gmloop and bufloop on the extracted configuration; int_cmfb in signoff/gmc_int1.toml, gmc_int2.toml and gmc_int3.toml on each extraction.
   * - AR3
     - The overload margin was overstated. At full scale the feedback device of a cell fed by V1 cuts off 2.1 dB above full scale at tt and 1.3 dB at ff_hot.
     - moderate
     - The overload run adds 0.5 V peak near 50 kHz to 0.8 V peak at 45 kHz and the rail cases. The model bench gives the overload point at each corner from the cell's own DC sweep, and the datasheet gives the margin.
     - ``make overload``: the common mode of every node and of the buffer outputs back within 20 mV of vcm at the three corners, slowest 9.2 µs, on the present circuit (design notes); ``make model-records`` for the overload point and THD up to it.
   * - L1
     - The first drawn gmc_int2 coupled its nets unevenly (v2p 91.0 fF and v2n 129.5 fF to vss, 22.6 fF from v1p to v3n, 23.6 fF from v3p to vdd), so 1 V on vdd gave −51.5 dB and on vcm −47.0 dB of differential output at 50 kHz, against −129.2 and −117.7 dB with the schematic. Balancing the ports alone was not enough. With every block drawn and only the ports balanced, the inner nets of each cell's halves gave −43.8 and −37.9 dB.
     - serious
     - Each main capacitor is split into rows of opposite orientation. Every pair of ports runs side by side between vss shields over equal spans, and so does each pair of inner halves, with a shield between the halves as well and spine columns of its own.
     - balance_total and balance_coupling rows in each drawn block's configuration (benches/balance.py): at most 0.23 % and 0.97 fF. The psrr row of the whole filter, at most −60 dB at 50 kHz from vdd and vcm: −88.7 dB and −74.3 dB at worst over the three corners (commit 898b42c, design notes).
   * - L2
     - The first drawn gmc_int2 took 116,100 µm², about seven times the area of its own devices and capacitors.
     - moderate
     - One module of layout primitives with long devices turned by 90°, rows in bands that share their channels, and narrow dummy strips round each capacitor array.
     - the area that each layout script prints: 6.11 to 9.42 times (gmc_int2 75,780 µm²), not yet within three times (signoff/pending).
   * - L3
     - Once gmc_int1 is drawn no bench can break the local loop of a cell fed by V1, and the drawn wiring loads the cells' inner nodes. With the inner halves side by side each loop node carried 105 fF to its other half, the drawn cell peaked by 6.5 dB, and the model missed the transistors' cutoff by 6.4 %.
     - moderate
     - The inner halves are shielded from each other. gmloop judges a schematic gmc_gm fed at V1's full-scale peak, and gmpeak reads the drawn cell's transadmittance at the block's pins beside it. The model takes its cell pole from the drawn gmc_int1.
     - gm_loop_phase_margin on the schematic cell; gmpeak on gmc_int1: 1.73 dB at rest on the extraction, none on the schematic; model_cutoff 1.54 % at tt and 1.76 % at ss_cold (design notes).

Fifth order
-----------

The plan of the fifth-order ladder with its 10 kHz range was read against the third order and the fifth order's own rows, and gave cases F1 to F6. Figures below come from ``signoff sim signoff/apu_gmc_ladder5.toml BENCH --corner CORNER --at low_range=RANGE`` on the schematic netlists unless a whole run is named, and the design notes hold the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Every fifth-order bench at every corner in both ranges would take about 400 core-minutes, five times the fifth order's share of CI.
     - serious
     - CI runs the rows of the architecture's CI column. The response, noise and supply share one bench and one trim search, and so do the start-up and the tone. Operating points take 100 ns steps. The rest runs in ``make ladder5-full``.
     - the table of core-minutes per bench in the design notes, and the timed ``.ci/run`` of commit 4ab61a6 in a fresh clone: 30.3 minutes and 180.8 core-minutes in all, about 89 of them the fifth order's, which is over its 80 and stays in signoff/pending.
   * - F2
     - The supply row of 160 µA equalled the hand count, while the third order came in 5 % above its own.
     - serious
     - The rows are at most 170 µA in the 50 kHz range and 55 µA in the 10 kHz range. The PMOS units of gmc_gm_range carried 5 % more than sized behind their cascodes, so the tails were narrowed.
     - supply_current_50k and supply_current_10k at tt: 162.4 and 49.4 µA (``.ci/run`` of commit 4ab61a6).
   * - F3
     - A unit keeps its 1/f corner in hertz while the 10 kHz range shrinks the band by five, so with the third order's devices the 10 kHz range passes 150 µVrms.
     - serious
     - Each always-on unit of gmc_gm_range is drawn 1.5 times (tails, loads, output sources) or twice (feedback devices and mirrors, whose gate area loads the loop node) a range unit's W and L, at the same W/L. The input pair sets under 5 % of the flicker and is unchanged.
     - gmnoise block bench at tt and ss_cold in both ranges; noise_10k: 136.9 µV at tt against 184.4 µV with plain units.
   * - F4
     - Joining a range line to its bias line in one step shares four units' gate charge onto it and can turn every cell off for microseconds.
     - moderate
     - gmc_range changes each range line at a fraction of a unit's current: after a change into the 50 kHz range a replica leg of each bias diode drives the line for about 130 µs and a weak join then holds it; in the 10 kHz range a clamp with a slowly ramped gate pulls it off. A power-on timer joins the lines strongly for some 140 µs after a supply ramp in the 50 kHz range only. The first cut's l=4u pass devices moved the bias lines by up to 1.37 V (vbnc); the present cell moves them by at most 18.8 mV.
     - rangechange bench each way at tt in CI, with the bias lines' largest move printed: 107.9 µs into the 10 kHz range and 91.8 µs into the 50 kHz range at tt, the bias lines within 18.8 mV (``.ci/run`` of commit 4ab61a6); at ss_cold and ff_hot in ``make ladder5-full``, where the change into the 10 kHz range at ss_cold still stops the transient at the toggle (signoff/pending).
   * - F5
     - Trim banks built to a 3.3 % step span only 1.23 against an RC spread of 1.49.
     - moderate
     - Each node has its own bank, gmc_trim5, with a unit of 0.083 of the node's capacitance at code 0, as the third order's law.
     - cutoff rows in both ranges: codes 3, 1 and 7 at tt, ss_cold and ff_hot, cutoffs 49.14 to 51.41 kHz and 9.82 to 10.29 kHz (``.ci/run`` of commit 4ab61a6).
   * - F6
     - The fifth order has 3.6 dB of stopband margin at the worst cutoff, and the third order's allowance for feedthrough would take all of it.
     - moderate
     - Feedthrough stays 50 dB down. At tt in the 50 kHz range the ideal response of the measured 51.41 kHz cutoff gives 46.5 dB at 150 kHz, and the transistors give 48.3 dB, so no feedthrough shows there (``.ci/run`` of commit 4ab61a6).
     - stopband rows in both ranges: 48.2 dB at worst at tt, 49.6 dB or more at ss_cold and ff_hot (``.ci/run`` of commit 4ab61a6).
   * - F7
     - A cell turns a common-mode move at its inputs into output current through the capacitance of its sources. In the 10 kHz range each CMFB is five times weaker, and the common mode of neighbouring nodes fed each other into an oscillation of 0.6 to 1.7 V.
     - serious
     - 0.5 pF from each side of every node to vss in its integrator. The single-integrator loop benches hold the neighbouring nodes, so they cannot see this loop.
     - the common-mode check of every whole-ladder bench in the 10 kHz range (it found the oscillation); the start-up and range-change rows.
   * - F8
     - In the 10 kHz range the common-mode loops of nodes 1 and 5 start near −180°, because the termination cells' positive common-mode feedback outweighs a CMFB of a fifth of its 50 kHz strength, and node 1 kept 27.8° of margin with one amplifier.
     - serious
     - The loop crosses near 185 kHz in the 10 kHz range, where its phase dips before the amplifier's Miller capacitors raise it again. Node 1 has two gmc_cmfb in parallel, and every node has a second Miller pair from each side to cmc_amp in its integrator (1 pF a side on node 1, 0.5 pF on the others), which moves that rise of phase down by half. The worst node keeps 60.3° at tt, 63.4° at ss_cold and 56.6° at ff_hot in the 10 kHz range, and 67.0°, 68.1° and 65.7° in the 50 kHz range (``.ci/run`` of commit 4ab61a6).
     - cmfb and cmfb10 benches on single integrators in both ranges at the three corners.
   * - F9
     - At ss with slow passives, 85 °C and 3.6 V thermal noise of the 400 kΩ strings and cells takes the noise row over its limit in both ranges.
     - serious
     - None yet (design notes).
     - signoff/pending, ladder5_crossings.
