=====================================
SAIL lock-in amplifier: design review
=====================================

1 Scope
=======

The plan of the chain was reviewed before any design work, with only the
specification and the plan in hand. The reviewers worked concrete cases through
it by hand (headroom, range, stability and start-up at the worst corner, and
the budgets). A second reading of the plan added three cases (R1 to R3). The
table below keeps each failing case, its severity, the fix and the bench or run
of this project that covers it. Figures from this project's own runs come from
transistors. Sections 2 to 5 were written before the preamplifier was drawn,
so their figures come from the schematic of each block with estimated wire
loads. The figures of sections 6, 7 and 8 have the preamplifier extracted
and the other blocks as schematics. Those of section 9 have the
preamplifier, the transconductor, the tia and the high-pass extracted, with
the bias block as a schematic. P6, F6 and D14 were closed later with every
block extracted, the drawn bias included. L2, L4, L5, P7, P8, P9 and P12
belong to the drawn macro and the dual-phase channel, which are not built
yet. A bench named here is a deck under benches/,
run by ``signoff sim signoff/lia.toml BENCH --corner CORNER`` or by
``signoff run signoff/lia.toml``.

2 Findings
==========

The findings are listed in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A steered transconductor with R_deg across the follower sources gives
       4·V_in/R_deg, so the chain reached 86.9 dB at tt and full scale fell to
       27 µV.
     - Blocks gain_000
     - R_deg is each half of a centre-tapped eight-unit array, 3.56 kOhm in
       all at code 000, so I_out = ±2·V_in·(8 − D)/(8·R_deg).
     - transconductor (G per code), gain
   * - 2
     - A PMOS input pair at 0.6 V common mode needs its tail at 1.83 V on a
       1.7 V supply, because pfet_01v8 needs about 1.23 V of V_GS at ss_cold.
     - Blocks gain, noise, cmrr
     - Input common mode 0.2 V for a PMOS pair (1.0 V for an NMOS pair), and
       every PMOS stack budgeted with the measured V_GS.
     - gain and noise at ss_cold (operating point in each deck)
   * - 3
     - The diode pseudo-resistors leak less than gmin at zero bias, so f_HP
       was about 0.04 Hz at every corner and vaj did nothing.
     - Risks gain_000, breaks vaj
     - A parallel pfet_01v8 in subthreshold, gated by vaj, sets the corner.
       One nominal vaj is held at every corner. Pseudo-resistor wells sit on
       their middle node.
     - highpass (f_HP at the nominal vaj, vaj for 500 Hz), row f_hp_max,
       gain at ff_hot, model (f_HP against vaj fitted at every corner)
   * - 4
     - Figures were referred to the excitation ahead of the 1 kOhm divider, so
       gain read 6 dB low and noise 6 dB high.
     - Risks gain, noise, rectify rows
     - Every amplitude, gain and noise figure is referred to
       v(inp) − v(inn), with 40 µV of excitation for 20 µV at the pins.
     - gain, noise, rectify (each prints the pin amplitude it applied)
   * - 5
     - At power-up the coupled nodes start hundreds of millivolts from vb and
       recover with the high-pass time constant, 8 ms at tt and over 150 ms
       at ss_cold.
     - Risks startup
     - Settle switches tie the coupled nodes to vb while the power-on pulse
       from lia_bias is high.
     - startup (settle time includes outp − vb and outn − vb)
   * - 6
     - The low-pass draws tens of microamperes for tens of milliseconds after
       power-up, so supply current never settled within the start-up row.
     - Risks startup
     - The tia output is an NMOS common-source stage under a fixed PMOS
       source of at least 30 µA at ss_cold.
     - startup (low-pass starting at 0 V), tia block bench
   * - 7
     - The 100 kHz phase was budgeted for the preamplifier alone, so the
       averaged output came out 7 to 10% low.
     - Risks rectify_range
     - A is taken from AC at the test frequency, and the chain gets a 100 kHz
       phase budget of 12° for the preamplifier and 2° for the rest ahead of
       the rectifier.
     - rectify_range
   * - 8
     - Lowering vaj by 0.3 V raised the parallel device's conductance several
       thousand times, so most of the planned pin range was flat or runaway.
     - Minor
     - The vaj range is the swept window, its lower end where f_HP reaches
       500 Hz.
     - highpass
   * - 9
     - With the outputs at vcm, a PMOS regulated cascode with a PMOS booster
       needs the outputs below 0.32 V, and a PMOS gm2 pair needs its tail at
       2.08 V.
     - Blocks pm_cascode, risks gain and noise
     - Only the folding nodes are regulated, the PMOS sources above the
       outputs are plain cascodes, and the gm2 pair is NMOS.
     - stability_preamp, gain at ss_cold
   * - 10
     - A PMOS gm2 pair behind a source follower raised the preamplifier gain
       by 1.6 to 2.6 dB and the chain's top to 86.3 dB.
     - Risks gain_000, model_gain
     - NMOS gm2 pair, gain (I1·n_n)/(I2·n_p), with the slope-factor ratio on
       its own budget line.
     - gain at every corner, model (row model_gain)
   * - 11
     - The transconductor's offset comes after the high-pass and reaches out
       multiplied by 112. With 10 µm² followers the worst of 30 samples put
       0.37 V on out.
     - Risks cmrr and full scale
     - Follower input devices of at least 140 µm², mirrors matched to about
       0.3%, an offset budget of 0.1 V at out.
     - cmrr (out − vcm per sample), row out_offset, model (offsets of the
       preamplifier, transconductor and tia taken into the model)
   * - R1
     - A preamplifier imbalance of about 1.6 µA saturates a gm2 pair whose
       tail is 1.6 µA, and no row ran the gain with mismatch.
     - Risks gain_000
     - The folding sinks are degenerated by about 1000 µm² of res_high_po
       per side, and the gm2 pair is a weak-inversion doublet with three
       times a single pair's linear range (section 3).
     - cmrr (code 000 gain per sample), row gain_000_mismatch
   * - R2
     - A 4 mV transconductor offset, multiplied by 112, clips the output at
       35 µV of signal and makes the average about 24% low.
     - Risks rectify_10k with mismatch
     - Follower inputs of 400 µm² and degenerated follower current sources
       bring the 3-sigma input offset to 0.77 mV (transconductor bench,
       30 samples at tt).
     - transconductor (30 samples), cmrr (out − vcm per sample), row
       rectify_35u_mismatch (35 µV at code 000 over 30 samples)
   * - R3
     - A settle pulse timed from power-up can end before the supply or the
       bias current is valid, for a 10 ms supply ramp or ibias arriving 1 ms
       late.
     - Risks startup
     - The settle timer charges from a copy of ibias, so a late ibias delays
       the pulse. A slow supply ramp is not yet covered.
     - startup (20 µs ramp). The 10 ms ramp and late-ibias runs are pending.

3 Case R1 in numbers
====================

The case held for the first preamplifier. With the folding sinks degenerated
by res_high_po_1p41 of 13.8 µm², 30 mismatch samples of the preamp bench gave
output offsets up to −551 mV and a gain up to 58 dB. The degeneration was
enlarged to two 5 kOhm res_high_po_5p73 units a side, and the gm2 pair was
built as a doublet rather than degenerated with resistors, so the gain stays
a ratio of currents and slope factors and does not move with the resistor
corner. Over 30 samples at tt the chain gain at code 000 is 80.35 to 81.10 dB
(cmrr bench) against 80.75 dB without mismatch (gain bench).

4 Status of the second reading
==============================

The three cases of the second reading stand as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 20 74

   * - Case
     - Status
     - Note
   * - R1
     - Fixed
     - Row gain_000_mismatch holds the chain gain over 30 samples.
   * - R2
     - Fixed
     - The transconductor's 3-sigma input offset is 0.77 mV, out − vcm stays
       within 100 mV over 30 samples (row out_offset), and the averaged output
       at 35 µV stays within 0.07% of 2·A·Vin/π over the same samples (row
       rectify_35u_mismatch).
   * - R3
     - Still open, listed
     - A late bench current is handled (row startup_late_ibias). A 10 ms
       supply ramp still fails (row startup_slow_ramp, pending).

5 Changes to the plan made during design
========================================

The changes below depart from the plan. Each was worked through the same
cases as the review (range, headroom, start-up and the worst corner) in
simulation before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 18 34 12 36

   * - Change
     - Failing case that led to it
     - Severity
     - Covered by
   * - C_HP of 10 pF a side instead of 4 pF
     - The 400 µm² follower inputs present about 0.85 pF, so 4 pF lost
       1.68 dB in the coupling at tt.
     - Risks gain_000
     - highpass (passband_db), gain at every corner
   * - Nominal vaj of 0.42 V, f_HP about 49 Hz at tt instead of about 20 Hz
     - At vaj = 0.47 V ngspice found no DC operating point at ff_cold and the
       coupled nodes were left near 0.07 V, so the chain gain read 32 dB.
     - Blocks gain at ff_cold
     - highpass (f_HP at every corner), row coupling_bias
   * - Native nfet_03v3_nvt settle switches
     - nfet_01v8 switches with their sources near vb = 1.1 V left the coupled
       nodes 37 mV from vb when the pulse ended.
     - Risks startup
     - startup, startup_cases
   * - gm2 drains on the preamplifier outputs instead of the folding nodes
     - None. The gain is still gm1/gm2, and the loop is simpler.
     - None
     - stability_preamp (pm_gm2_deg), gain at every corner
   * - Degenerated follower current sources in the transconductor
     - Plain PMOS sources gave a 3-sigma input offset of 1.84 mV and up to
       140 mV at out over 30 samples.
     - Risks out_offset and R2
     - transconductor (30 samples), rows out_offset and rectify_35u_mismatch

6 First-cut review
==================

The first cut was read block by block and bench by bench, the gain bench was
run at six crossings of the ranges, and a set of transistor cases outside the
project's benches was simulated. The six findings below came from that
review. Figures named here come from the runs given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A drawn preamplifier holds kit devices only, so its extracted netlist
       has no vprobe or iprobe sources. The alter of
       v.xdut.xpre.vprobe_cmp then voids stability_preamp, and pm_cmfb,
       pm_preamp_tia and pm_cascode fail at every corner.
     - Blocks the drawn preamplifier
     - The three loops are opened at ports of lia_preamp (cmsp and cmsn,
       g2p and g2n, bgp and bgn against outp, outn, foldp and foldn) and
       closed in the top cell through zero-valued probes, where the bench
       drives them. The preamplifier schematic holds no wire load or probe.
     - stability_preamp on the extracted preamplifier at the five corners,
       bw 0 and 1 (``signoff run signoff/lia.toml``)
   * - F2
     - The Tian loop gain of stability_preamp and the follower loop of
       stability_transconductor had no known-answer test, so a later edit
       could change them unseen.
     - Minor
     - Ideal cells with known two-pole loops, a different answer for each
       loop, and cells whose loop stays below unity, which must void the
       run.
     - tests/test_stability.py (five tests, one of them for the tuning
       loop of stability_tuning)
   * - F3
     - The code-000 gain reads 76.67 dB at ss, 1.7 V, 85 °C with res and cap
       low, and 84.39 dB at ff, 1.9 V, −20 °C with them high, against a
       mismatch spread of 0.75 dB at tt.
     - Risks gain_000 at the crossings
     - The crossings and the mismatch rows at the lowest crossing were run.
       The worst of 30 samples was 76.28 dB, and out_offset missed at ff,
       1.9 V, −20 °C with res and cap high, where G(000)·R_f was largest.
       The replica-tuned degeneration now holds G(000)·R_f, and follower
       inputs of 800 µm² cut the offset (design notes, sections 3.3, 3.5
       and 6.7).
     - ``make crossings`` and ``make crossings-mismatch`` (design notes,
       section 6)
   * - F4
     - The settle timer is not reset by a supply drop. After 190 µs with the
       supply off the timing capacitor still holds 0.34 to 0.56 V, and at
       ss_cold and ff_cold no settle pulse comes.
     - Minor
     - The power-cycle case is a row of the project's own
       (startup_power_cycle). It is met at the five corners, at 24.6 to
       37.6 µs, because the coupled nodes return through the
       pseudo-resistors. The reset comes with the supply-valid detector.
     - startup_cases (settle_power_cycle_us, tcap_return_v,
       settle_pulse_power_cycle)
   * - F5
     - At ff_cold the parallel device is about 11 GΩ, so gmin's 1 pA puts
       the coupled nodes 9.7 mV off vb.
     - Minor
     - Both figures are recorded (−9.7 mV at the default gmin, −0.009 mV at
       1e-15). After the follower inputs grew, the default gmin put the
       nodes 58.3 mV off vb at a crossing, so gmin is now 1e-15 S for every
       bench (design notes, section 2.4).
     - gain (coupling_bias_mv), row coupling_bias
   * - F6
     - With a 10 ms supply ramp the output is not valid until over 0.6 ms
       after the ramp ends.
     - Risks start-up from a slow regulator
     - A supply-valid detector with a timer restarted by it, built with the
       drawn bias (design notes, section 10). The ramp is met at ss_cold and
       ss_hot and not at tt, ff_cold and ff_hot, because the bench current
       keeps moving vb after the pulse. A 1 ms ramp fails too, and the gain
       reads high until the coupled nodes recover with the high-pass time
       constant. Attempts are recorded in design notes, sections 5.4, 10.4
       and 10.13.
     - startup_cases (row startup_slow_ramp, unmet, pending)

7 Landed-design review
======================

The landed design, with the preamplifier drawn and the model and datasheet
built, was read cell by cell and bench by bench, and a set of transistor cases
outside the project's benches was simulated at the five corners (phase,
harmonic, 37 kHz, sensor readout, the eight codes, a 100× overload, 5 kHz with
bw = 0, and the input common mode at 0 and 0.3 V at tt, ss_cold and ff_hot).
All of those cases stayed within their bounds. The findings are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - settle.ctl held each coupled node near vb but never judged out or
       the differential residual. With G(000)·R_f ≈ 120, 5 mV of residual
       puts 0.6 V at out while the start-up reads settled, and start-up ran
       with bw = 1 only.
     - Risks startup
     - Closed for the output. settle.ctl judges the settle pulse over and
       out − vcm within 10 mV of its value at the operating point in every
       start-up row (finding D16). The bw = 0 case comes with the
       supply-valid start-up.
     - Rows startup, startup_late_ibias, startup_power_cycle; the bw = 0
       case pending with the supply-valid start-up
   * - L2
     - The datasheet's figure of merit uses the 387 kHz bandwidth while the
       product is verified to 100 kHz, the 87.8 µV reserve point puts about
       0.86 V peak at out beyond the verified ±0.6 V, and the 0.2 µV
       resolution is the reserve case's amplitude.
     - Minor (datasheet)
     - Open. The figure of merit is to be given with the verified reference
       range beside the −3 dB bandwidth, the reserve point held to a
       verified tia swing, and the resolution derived from the measured
       noise, marked as an estimate.
     - Not yet covered (with the drawn macro)
   * - L3
     - The followers' body effect is missing from the gain budget. G(000) is
       about 1.2 mS against the 2/R_deg ≈ 1.54 mS that the tuning replica
       implies, and the tuning loop holds R_deg but not n.
     - Minor
     - Closed. The transconductor bench prints the followers' slope factor
       n (follower_n), 1.202 to 1.217 over the five corners with the cell
       extracted, which is ±0.05 dB on the gain, and its line is in the gain
       budget of the design notes (section 9.8). The follower window's two
       margins are a row of the project's own.
     - Row vb_window (transconductor bench, at least 100 mV at every
       corner)
   * - L4
     - The input common-mode range of 0 to 0.3 V is stated but every deck
       runs at 0.2 V.
     - Minor
     - Open. Gain and noise at 0 and 0.3 V at ss_cold as a case of the
       project, named by the datasheet.
     - Not yet covered (with the drawn macro)
   * - L5
     - The chain's code-111 step is 0.3 to 0.6 dB short of the
       transconductor's alone (17.21 against 17.75 dB at ss_hot), and the
       model follows the block, so the model's code-111 gain is off the
       chain and no row compares them.
     - Minor
     - Open. The code-dependent loss between the coupling and the followers
       is to be found, put into the model, and compared at code 111.
     - Not yet covered (with the drawn macro)

8 Review of the steps beyond the specification
==============================================

The plan's steps beyond the specification (start-up from any supply ramp,
every block drawn, the drawn macro, the dual-phase channel) were reviewed with
the specification and the landed design in hand. The findings are given in the
table below, numbered on from the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6
     - A slope hold that ignores 20 mV of ripple keeps the settle pulse
       about 4 ms after the 20 µs ramp, and a preamplifier reference frozen
       at the trip does not help below the preamplifier's onset (about
       1.5 V at tt, 1.58 V at ss_cold), because its outputs step when it
       starts to regulate.
     - Blocks startup_slow_ramp and bias_startup
     - Closed. A supply detector that discharges the timer, a preamplifier
       common mode referred to cmref, which does not follow VDD, a timer
       started by a common-mode sense, and a limit that ends the pulse
       whatever the sense reads (design notes, section 10). No slope hold is
       used. The 10 ms ramp is met at ss_cold and ss_hot and stays unmet at
       tt, ff_cold and ff_hot, with the coupled nodes about 20 mV (tt) and 29 mV (ff_hot) off vb
       after four attempts (design notes, section 10.13).
     - Rows bias_startup (lia_bias), startup, startup_bw0, startup_dip,
       startup_ripple, startup_late_ibias, startup_power_cycle and the
       supply_valid rows; startup_slow_ramp unmet, pending
   * - P7
     - Switching between single and dual mode moves gate charge onto the
       shared coupled nodes, a Q replica without bias pulls vb down by
       about 0.2 V, and out_q switched onto vcm drags the divider for about
       75 ms.
     - Blocks the dual-phase channel's mode change
     - Open. Both channels biased in both modes, vb from the I cell only,
       out_q held by the Q tia's own loop, settle restarted on every edge
       of dual.
     - Not yet covered (dual-phase channel)
   * - P8
     - Icarus through d_cosim runs once in an ngspice process, so a deck
       that starts with an operating point runs its transient with a frozen
       reference.
     - Blocks every logic bench
     - Open. One analysis a deck wherever the logic acts, command benches
       that combine them, and the single-mode reference path in
       transistor gates outside the logic.
     - Not yet covered (dual-phase channel)
   * - P9
     - A 64-code phase row on the chain takes 30 to 60 minutes a corner.
     - Risks the CI budget
     - Open. Every code's edges checked in the Icarus bench, the edge times
       at every code from one short transient, the chain at one code, and
       the 64-code sweep a recorded make target.
     - Not yet covered (dual-phase channel)
   * - P10
     - The start-up criteria disagreed: 0.5 mV of differential residual is
       60 mV at out, and a final value read at the run's end hides a slow
       tail.
     - Minor
     - Closed. out − vcm is judged against its value at the operating
       point, not at the run's end (finding D16).
     - Rows startup, startup_bw0, startup_dip, startup_late_ibias,
       startup_power_cycle
   * - P11
     - The high-pass's locked row hp_inphase_5k passes up to a 2.4 kHz
       corner, twelve times the worst today, so it hardly sees a fault of
       the drawn cell.
     - Minor
     - Closed. The first two rows of the drawn cell repeated the chain's
       bounds and could not fail (finding D13). The drawn cell now holds the
       corner at the nominal vaj to at most 700 Hz and the difference of the
       coupled nodes to ±0.4 mV, both at every corner.
     - Rows f_hp_nominal and coupling_difference of configuration
       lia_highpass, on the extracted cell
   * - P12
     - The Q cell's reference edges reach the shared coupled nodes at a
       quarter period, where the I channel rectifies them, and every bench
       subtracts its zero-input run.
     - Risks the in-phase output in dual mode
     - Open. A row on the zero-input out − vcm between dual = 0 and
       dual = 1.
     - Not yet covered (dual-phase channel)

9 Review of the drawn blocks
============================

The transconductor, the tia and the high-pass coupling were drawn,
extracted and put back into the chain, and the chain, its benches and the
time of a clean-clone CI run were read again. The findings are given in the
table below, numbered on from section 8. Figures named here come from the
runs in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D13
     - The drawn high-pass's rows repeated the chain's bounds on the same
       cell. f_hp_nominal (at most 2 kHz) read 186 Hz at worst and
       coupling_bias_hot (±50 mV) −0.043 mV, so neither could fail.
     - Serious (P11 read closed on rows that see nothing)
     - The corner at the nominal vaj is held to at most 700 Hz at every
       corner (8° at 5 kHz, 1% of in-phase signal), and the difference of
       the coupled nodes to ±0.4 mV at every corner, because it reaches out
       about 120 times larger. Worst 186.4 Hz (ss_hot) and below 10 nV.
     - Rows f_hp_nominal and coupling_difference of lia_highpass (coupling
       bench, extracted); tests/test_coupling.py
   * - D14
     - The supply-valid start-up could hold the coupling shorted for ever,
       and the cause of its mismatch failure was inferred, not read from a
       failing sample.
     - Serious (blocks the slow-ramp row and the drawn bias)
     - Closed. The four samples held the timer discharged through the
       sense, with the common mode 25 mV under the tap to 2 mV over it, and
       none fell back to a transient operating point. The spread is the
       preamplifier's own (27.6 mV sigma). The sense is now a copy of the
       loop's triode detector with its trip about 210 mV under cmref, a
       second timer ends the pulse 190 to 390 µs after the supply is valid
       whatever the sense reads, and every chain deck fails on an operating
       point with settle high (design notes, sections 10.10 to 10.12).
     - Rows gain_000_mismatch, cmrr, out_offset and rectify_35u_mismatch at
       tt with the drawn bias; the start-up rows; tests/test_stuck_sense.py
       and tests/test_operating_point.py; make op-matrix
   * - D15
     - The tia's droop at 100 kHz read 1.30% at ss_hot before the 4 µA
       tail, but no row held it, the only 100 kHz rectification row ran at
       tt, and the tia fixture's source came from the schematic
       transconductor.
     - Serious (a fixed corner failure could return unseen)
     - The fixture's source is read from the extracted transconductor at
       every corner (5.57 to 6.19 MOhm beside 0.184 to 0.193 pF) and set to
       the largest of each. The droop is a row at every corner, read with
       the largest and the smallest source, and the 100 kHz rectification is
       a row at ss_cold and ss_hot.
     - Rows tia_droop_100k of lia_tia (worst 0.489%, ss_hot) and
       rectify_100k_slow of lia (−2.09% at ss_cold, −4.08% at ss_hot);
       bench iout_source of lia_transconductor
   * - D16
     - Taking the supply-valid start-up out also took the settle-over and
       out − vcm tests out of settle.ctl, so start-up was judged on nodes
       again.
     - Minor
     - settle.ctl again holds the settle pulse over and out − vcm within
       10 mV of its value at the operating point, beside the nodes, and
       every start-up row is judged with it. startup_late_ibias moved from
       27.5 to 41.0 µs at tt because the pulse now ends last. The 20 µs
       ramp with bw = 0 comes with the supply-valid start-up's cases, which
       are pending.
     - Rows startup, startup_late_ibias, startup_power_cycle and
       startup_slow_ramp (pending); tests/test_measurements.py
   * - D17
     - CI took 1719 s on a clean clone, three times its time before the
       blocks were extracted, and the drawn bias and the macro are still to
       come. rectify_mismatch alone took 5679 CPU-seconds.
     - Risks the CI budget
     - The rectify decks take 50 time points a period at 5 and 10 kHz and
       200 at 100 kHz instead of 400, and average with a curvature term in
       place of the plain trapezoid, whose quadrature error had set the old
       step. A source that drives nothing keeps a breakpoint at every
       reference edge's end. Every period, edge, sample and corner is kept.
     - Design notes, sections 5.7, 5.8 and 5.11 (figures within 0.004
       points of the old settings at 10 kHz, CI 751 s on a clean clone);
       tests/test_window_average.py
   * - D18
     - The transconductor bench's window sweep fell back to transient
       operating points at 14 points at ss_cold, so the window figure there
       rested on points that may not have settled.
     - Minor
     - The window sweeps run with a 1e-15 S shunt, which gives the floating
       pseudo-resistor wells a level and leaves the window's ends unchanged
       to seven digits. Every configuration turns ngspice's transient
       fallback off (``optran 1 1 1 0 10u 0``), so a missed operating point
       voids the run in every deck.
     - Row vb_window at the five corners; tests/test_operating_point.py
   * - D19
     - The scope line of this table gave sections 7 and 8 four extracted
       blocks where they had the preamplifier only. In the transconductor's
       pair row inp ran beside its own follower source and inn beside vss.
     - Minor
     - The scope line is mended. One track swap in the pair row's channel
       orders the tracks sa, inp, inn, sb, so that inp sees 26.5 fF to sa
       and 15.9 fF to vss and inn 27.6 fF to sb and 15.2 fF to vss.
     - LVS and DRC of lia_transconductor; extracted capacitances of the
       chain's run at ss_cold

