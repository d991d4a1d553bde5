# SAIL lock-in amplifier

SAIL is a single-phase analog lock-in amplifier IP for SKY130 sensor-interface chips. It runs from
a 1.7 to 1.9 V supply, locks to a square reference of 5 to 100 kHz and recovers sub-microvolt
amplitudes from resistive sensors. A low-noise preamplifier with a gain of 100 feeds a high-pass
coupling, then a flipped-voltage-follower transconductor whose output cascodes, steered by the
reference, are the rectifying switches. A transimpedance amplifier turns the rectified current
into a voltage whose average over whole reference periods is 2·A·Vin/π, and an external
second-order RC low-pass at 10 Hz takes that average. Every block is hand-written SPICE on the
kit's devices.

```
            bw            vaj                 ref   gain2..0
            |              |                   |       |
 inp --->+----------+ pre_p +----------+ gm_p +---+-------+---+ iout +-------+ out ---> RC low-pass
         | preamp   |------>| highpass |----->| transconductor|----->|  tia  |------>  10 Hz, 2nd order
 inn --->| 40 dB    |------>| 10 pF+PR |----->| FVF, +-Gm(D)  |      | 100 k |
         +----------+ pre_n +----------+ gm_n +---------------+      +-------+
              ^  ^              ^ vb <----------+  ^                ^  ^
              |  +--- vcm ------+---------------|--+----------------+  |
         +----+-----------------+---------------+-------------------+--+-- vcm pin
         | bias: 10 uA in, a sunk 10 uA copy per block, vcm, settle     |
         +--------------------------------------------------------------+
```

## 1 Results

The table gives the worst figure over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot)
and, where a row says so, over 30 fixed-seed mismatch samples at tt. Every figure comes from
transistors, simulated in ngspice by `signoff run signoff/lia.toml` (configuration lia, kind
models) on the commit that carries this table. The preamplifier is simulated from its extracted
layout (capacitance only, section 5) and the other blocks from their schematics with estimated
wire loads, so every chain row, noise and CMRR among them, has the preamplifier extracted.
Every bench runs with gmin at 1e-15 S (design notes, section 2.4).
signoff's own table marks these rows "on the schematic", and its run notes name the four blocks
that are simulated from their SPICE netlists with no layout extracted.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Chain gain at 10 kHz, code 000 | 76 to 86 dB | 78.96 dB (80.46 dB at ss_cold) | ff_hot |
| Code 000 gain less code 111 gain | 14 to 22 dB | 17.21 dB | ss_hot |
| Input-referred noise at 10 kHz, extracted preamplifier | at most 30 nV/rtHz | 12.55 nV/rtHz | ss_hot |
| Input-referred noise at 5 kHz (stretch), extracted preamplifier | at most 15 nV/rtHz | 13.13 nV/rtHz | tt |
| Averaged output, 20 µV at 10 kHz, against 2·A·Vin/π | ±5% | +0.016% | ss_cold |
| Averaged output at 5 kHz and 100 kHz, bw = 1 | ±10% | −2.98% (100 kHz) | tt |
| Chain CMRR at 10 kHz, 30 samples, extracted preamplifier | at least 60 dB | 89.3 dB | tt |
| Phase margin, preamplifier common-mode loop | at least 55° | 83.1° | ss_cold |
| Phase margin, preamplifier gm2 loop | at least 55° | 85.6° | ff_hot |
| Phase margin, regulated cascodes | at least 55° | 83.0° | ss_hot |
| Phase margin, follower loops | at least 55° | 63.7° | ss_cold |
| Phase margin, transimpedance loop | at least 55° | 81.2° | ff_cold |
| Start-up, 20 µs supply ramp | at most 200 µs | 59.1 µs | ss_hot |
| Supply power, reference running, typical | at most 1900 µW | 737 µW | tt |
| Model gain against transistors, reserve, sensor recovery | | not measured, the model is not built | |

The drawn preamplifier has a configuration of its own, lia_preamp (kind analog), run by
`signoff run signoff/lia_preamp.toml`. Its layout has no DRC violation, matches its schematic in
LVS, and its row is judged on the extracted netlist.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Preamplifier input noise at 10 kHz, loaded by the high-pass coupling, extracted | at most 30 nV/rtHz | 12.54 nV/rtHz | ss_hot |

The project adds rows of its own, judged in the lia run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| High-pass corner at the nominal vaj of 0.42 V | at most 2 kHz | 195 Hz (23 Hz at tt) | ss_hot |
| out − vcm at DC, reference high and low, 30 samples | ±100 mV | −69.7 mV | tt |
| Chain gain at code 000, 30 samples | 76 to 86 dB | 79.59 dB | tt |
| Phase margin, degeneration tuning loop, codes 000 and 111 | at least 55° | 80.7° | ff_cold |
| Coupled nodes less vb at the operating point | ±50 mV | −0.043 mV | ff_hot |
| Averaged output, 35 µV at 10 kHz, 30 samples | ±5% | −0.044% | tt |
| Start-up with ibias 1 ms after the supply | at most 200 µs | 41.5 µs | ff_hot |
| Start-up after the supply is off for 190 µs | at most 200 µs | 37.6 µs | ff_hot |
| Start-up with a 10 ms supply ramp | at most 200 µs | 600 µs, the run's end (unmet) | every corner |

The crossings of the supply,
temperature and process ranges are run outside CI by `make -j4 crossings` and
`make crossings-mismatch`, and their results are in the design notes (section 6). Unmet rows and
parts not yet built are listed in signoff/pending, which CI prints.

Two planted faults, patches under tests/faults/ that signoff applies to a copy of the project,
must be caught in every run. tia_miller_on_diode returns the tia's Miller network to the wrong
drain of its input stage, and the transimpedance margin row catches it. pair_dummy_gate_on_inn
joins the input pair's dummy gates to inn in the layout script, and LVS catches it.

## 2 Use

The main job, the rectify bench at the typical corner:

    make rectify                 # signoff sim signoff/lia.toml rectify --corner tt

Any bench at any corner: `make BENCH CORNER=ss_cold`. The preamplifier's layout is drawn by
`make layout` into build/layout/lia_preamp.gds, which the chain's benches need, and
`make layout-picture` redraws doc/lia_preamp_layout.png from it. The tests that CI runs:

    make test                    # measurement tests, then signoff run on every configuration

`.ci/run` installs what the checks use and calls `make test`.

## 3 Tools

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic (the layout script and
extraction), Netgen and KLayout (the layout checks), Python 3 with pytest, and `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff` builds
nothing and judges every figure against the specification's limits in signoff/lia.limits.toml and
signoff/lia_preamp.limits.toml. The layout picture is drawn with the klayout module of
`$PYTHON_EXE`.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

## 4 Layout of the repository

| Path | Content |
|---|---|
| cells/ | one subcircuit a file: lia_bias, lia_preamp, lia_highpass, lia_transconductor, lia_tia, and the top cell lia |
| benches/ | ngspice decks, one a figure or block; include/ holds the shared source network, load and measurements |
| signoff/ | the configurations lia.toml (the chain) and lia_preamp.toml (the drawn preamplifier), the locked limits and the pending list |
| crossings/ | the configuration of the crossings of the ranges, run by `make -j4 crossings` outside CI |
| layout/ | the preamplifier's layout script for batch Magic and the script that draws its picture |
| tests/ | tests of the benches' measurements on ideal cells (tests/cases/), planted faults (tests/faults/) |
| doc/ | design review table and design notes |

## 5 Preamplifier layout

The preamplifier is drawn by layout/lia_preamp.tcl from the kit's own device generators in batch
Magic, in a few seconds. Devices sit in rows, each inside a p-tap ring (NMOS and resistors) or
an n-tap ring in its own n-well (PMOS). The n-wells are tied to vdd, to the tail (input pair),
and to capp and capn (bandwidth capacitors). Every pin rises on metal2 into a channel above its
row, where each net has one metal3 track, and metal4 trunks join the channels. Differential nets
get mirrored tracks and trunks.

![Preamplifier layout](doc/lia_preamp_layout.png)

The rows, from the bottom, are listed below.

| Row | Devices | Matching |
|---|---|---|
| res | xrnb1..4, xrsp1/2, xrsn1/2, xrvc1..4 | degeneration units ABBA with a dummy unit at each end |
| sinks | xnb, xnsp, xnsn, xnvc | 16 fingers ABBA ×4 with a dummy finger at each end |
| cascode | xkp/n, xbp/n, xcp/n, xncp/n, xtpp, xtpn, xtnp, xtnn, xtr1/2, xncr | mirrored about the axis |
| gm2 lower, upper | xga1, xga2, xgb1, xgb2 in 4/2 units; xn2a/b, xn2r, xswp/n, xin | quad: a1 b2 a2 b2 a1 over b2 a1 b1 a1 b2 |
| sources | xplp/n, xpsp/n, xpcp/n, xpb, xpnb, xpcr, xpg2, xpcb, xip | mirrored about the axis |
| tail | xpt | |
| pair lower, upper | xp1p, xp1n, 90/5 fingers | ABBAABBA over BAABBAAB, a dummy finger at each end, a tap strip beside every finger pair |
| caps lower, upper | xmcp, xmcn as two nf=4 halves each | mirrored about the axis |

Configuration lia_preamp (signoff/lia_preamp.toml) checks the layout. The results of its run
on this commit are given in the following table.

| Check | Result |
|---|---|
| Cell size | 174.4 × 568.2 µm (99,107 µm²) |
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 64 devices and 17 ports match |
| Extracted wiring capacitance | 5263 fF |

The dummies of the input pair, the sinks and the degeneration resistors have all their terminals
on one net, and LVS drops them. The wide gm2 devices are written in the schematic as the four
4/2 µm units that the quad draws, so the schematic and the extracted cell give the same chain
gain, 80.40 dB at tt (gain bench). On the extracted wiring the regulated-cascode margin is
83.6 to 83.9° at tt against 85.7 to 85.9° on the schematic (stability_preamp bench).

The planted layout fault (tests/faults/pair_dummy_gate_on_inn.patch) joins the input pair's
dummy gates to inn, and LVS catches it.
