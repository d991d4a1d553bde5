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
transistors: the schematic of each block with estimated wire loads, simulated in ngspice by
`signoff run signoff/lia.toml` (configuration lia, kind models). The figures were taken before
the preamplifier was drawn. The configuration now simulates the preamplifier from its extracted
layout (section 5), and the other blocks are not drawn yet.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Chain gain at 10 kHz, code 000 | 76 to 86 dB | 77.70 dB (83.09 dB at ff_cold) | ss_hot |
| Code 000 gain less code 111 gain | 14 to 22 dB | 17.55 dB | ss_hot |
| Input-referred noise at 10 kHz | at most 30 nV/rtHz | 12.55 nV/rtHz | ss_hot |
| Input-referred noise at 5 kHz (stretch) | at most 15 nV/rtHz | 13.13 nV/rtHz | tt |
| Averaged output, 20 µV at 10 kHz, against 2·A·Vin/π | ±5% | −0.044% | ff_cold |
| Averaged output at 5 kHz and 100 kHz, bw = 1 | ±10% | −2.14% (100 kHz) | tt |
| Chain CMRR at 10 kHz, 30 samples | at least 60 dB | 89.8 dB | tt |
| Phase margin, preamplifier common-mode loop | at least 55° | 81.8° | ss_cold |
| Phase margin, preamplifier gm2 loop | at least 55° | 87.2° | ff_cold |
| Phase margin, regulated cascodes | at least 55° | 85.2° | ss_hot |
| Phase margin, follower loops | at least 55° | 71.8° | ss_hot |
| Phase margin, transimpedance loop | at least 55° | 81.3° | ff_cold |
| Start-up, 20 µs supply ramp | at most 200 µs | 45.5 µs | tt |
| Supply power, reference running, typical | at most 1900 µW | 699 µW | tt |
| Model gain against transistors, reserve, sensor recovery | | not measured, the model is not built | |

The project adds rows of its own, judged in the same run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| High-pass corner at the nominal vaj of 0.42 V | at most 2 kHz | 382 Hz | ss_hot |
| out − vcm at DC, reference high and low, 30 samples | ±100 mV | −81.5 mV | tt |
| Chain gain at code 000, 30 samples | 76 to 86 dB | 80.34 dB | tt |
| Coupled nodes less vb at the operating point | ±50 mV | −9.7 mV | ff_cold |
| Averaged output, 35 µV at 10 kHz, 30 samples | ±5% | −0.067% | tt |
| Start-up with ibias 1 ms after the supply | at most 200 µs | 41.5 µs | ff_hot |
| Start-up with a 10 ms supply ramp | at most 200 µs | 600 µs, the run's end (unmet) | tt |

Unmet rows and parts not yet built are listed in signoff/pending, which CI prints.

## 2 Use

The main job, the rectify bench at the typical corner:

    make rectify                 # signoff sim signoff/lia.toml rectify --corner tt

Any bench at any corner: `make BENCH CORNER=ss_cold`. The preamplifier's layout is drawn by
`make layout` into build/layout/lia_preamp.gds, which the chain's benches need, and
`make layout-picture` redraws doc/lia_preamp_layout.png from it. The tests that CI runs:

    make test                    # measurement tests, then signoff run on every configuration

`.ci/run` installs what the checks use and calls `make test`.

## 3 Tools

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with pytest,
and `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff` builds
nothing and judges every figure against the specification's limits in signoff/lia.limits.toml.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

## 4 Layout of the repository

| Path | Content |
|---|---|
| cells/ | one subcircuit a file: lia_bias, lia_preamp, lia_highpass, lia_transconductor, lia_tia, and the top cell lia |
| benches/ | ngspice decks, one a figure or block; include/ holds the shared source network, load and measurements |
| signoff/ | the configuration lia.toml, the locked limits and the pending list |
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

Configuration lia_preamp (signoff/lia_preamp.toml) checks the layout. Its results at the
time of writing are given in the following table.

| Check | Result |
|---|---|
| Cell size | 174.4 × 568.2 µm (99,107 µm²) |
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 58 devices and 17 ports match |
| Extracted wiring capacitance | 5263 fF |

The next table compares the chain with the schematic preamplifier and with the extracted one at
tt (gain and stability_preamp benches).

| Figure | Schematic | Extracted |
|---|---|---|
| Chain gain at 10 kHz, code 000 | 80.74 dB | 79.90 dB |
| Code 000 gain less code 111 gain | 17.65 dB | 17.65 dB |
| Phase margin, common-mode loop | 84 to 91° | 85.7 to 90.5° |
| Phase margin, gm2 loop | 90 to 92° | 89.8 to 90.0° |
| Phase margin, regulated cascodes | about 86° | 83.6 to 83.9° |

The gain falls because the quad draws the wide gm2 devices in 4/2 µm units, which the model
bins apart from the schematic's 16 µm fingers (design notes, section 1.7).

A full `signoff run signoff/lia.toml` with the extracted preamplifier meets every row that it
met before, and leaves open only the rows on the pending list. The rows that moved most are
given below, as the worst over the five corners or the 30 samples.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| Chain gain at 10 kHz, code 000 | 76 to 86 dB | 77.70 dB (ss_hot) | 76.89 dB (ss_hot) |
| out − vcm at DC, 30 samples | ±100 mV | −81.5 mV | 91.9 mV |
| Start-up, 20 µs supply ramp | at most 200 µs | 45.5 µs (tt) | 59.1 µs (ss_hot) |
| Phase margin, regulated cascodes | at least 55° | 85.2° | 83.1° | The dummies of the
input pair, the sinks and the degeneration resistors have all their terminals on one net, and
LVS drops them.
