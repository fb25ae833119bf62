# kowtune

kowtune is a duty-cycled 900 MHz RF gain block on SKY130 (1.8 V devices) for
the wake-up receiver of a wireless sensor chip: 30 dB or more across a
maximally flat 860-940 MHz passband, full gain within 300 ns of enable, and
almost nothing drawn when off. It is a fully differential chain of two
stagger-tuned cascode stages (poles 850 and 948 MHz) whose tanks are
Q-enhanced by cross-coupled negative-gm cells, with a bias generator with
enable and a source-follower buffer driving the detector load.

```
 iref  en                 iq1                         iq2
  |    |                   |                           |
 [kt_bias]--nb1,ncas,vg----+--------nb2,ncas,vg--------+----nbuf----+
                           v                           v            v
 inp ==Cc==> [kt_stage1: pair+cascode | bank3 t1 | neggm] ==Cc==> [kt_stage2 ...t2...] ==> [kt_buffer] ==> outp,outn
 inn           tank 1: 2 x kt_coil 15 nH, Q 8, to vdd             tank 2: 2 x kt_coil           load 150 fF || 20 kohm /side to vss
```

## Results

Schematic figures (hand-written cells, estimated wire loads on stage 1;
nothing is drawn or extracted yet), each after its own corner's trim search,
from `signoff run signoff/kowtune.toml` as `make test` runs it in
`bash .ci/run` on a clean clone of commit eee6c33 (2026-12-24). The
specification binds gain, passband and noise figure as extracted: those are
not signed off until stage 1 is drawn (signoff/pending).

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | figure |
|---|---|---|---|---|---|---|---|
| gain at 900 MHz | >= 30 dB | 42.2 | 40.4 | 43.3 | 42.1 | 39.3 | schematic |
| passband drop 860-940 MHz | <= 3 dB | 0.46 | 0.49 | 0.49 | 0.44 | 0.74 | schematic |
| noise figure at 900 MHz | <= 6 dB | 3.85 | 4.65 | 3.11 | 3.27 | 4.77 | schematic |
| wake-up time | <= 300 ns | 183 | 206 | 211 | 135 | 141 | schematic |
| oscillation from 1 us after enable, full-scale neg-gm | <= 1 mV | < 1e-7 | < 1e-7 | < 1e-7 | < 1e-7 | < 1e-7 | schematic |
| the same, worst of 10 mismatch samples | <= 1 mV | 2.0e-6 | 1.0e-5 | 1.8e-5 | 2.6e-8 | 4.4e-8 | schematic |
| enabled power | <= 20 mW | 17.5 | | | | | schematic |
| disabled current | <= 2 uA | | | | | 0.36 | schematic |
| model gain error | <= 1 dB | not built | | | | | |
| on-off keyed record | 0 bits | not built | | | | | |
| stretch: gain | >= 35 dB | 42.2 | 40.4 | 43.3 | 42.1 | 39.3 | schematic |
| stretch: IIP3 (-60 dBm tones) | >= -25 dBm | -43.8 (missed) | | | | | schematic |
| stretch: ripple | <= 1 dB | 0.46 | 0.49 | 0.49 | 0.44 | 0.74 | schematic |

Codes chosen (tune1/tune2): 3/3 at tt, 1/1 at ss_hot and ss_cold, 7/7 at
ff_cold and ff_hot; the in-chain poles lie at 840-852 MHz and 943-955 MHz.
The whole `make test` took 390 s on this 8-core machine.

## Tools

The project needs `signoff`, the sign-off tool of this workplace: it judges
the specification's rows (signoff/kowtune.limits.toml, an equal copy of the
locked limits) on the project's cells and benches. Only a run that ends in
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands on
signoff/pending. Also ngspice 45 and the sky130A kit under $PDK_ROOT.

## Use

    make typ            # whole chain, schematic, tt: ac, noise and wake figures
    make test           # signoff run, then prints signoff/pending

`make typ TUNE1=3 TUNE2=5` holds the tank codes (0 to 7) and `IQ1=`/`IQ2=`
hold the neg-gm currents in uA (0 to IQ_MAX = 20 uA); otherwise the trim
search chooses them. `make tune` prints the codes chosen at each corner,
`make corners` the gain, passband, noise figure and wake-up time at each
corner and the mismatch row, `make iip3` the two-tone IIP3 at tt. A code
outside 0..7, an iq above IQ_MAX or an unknown corner (`CORNER=`) stops make
with an error before anything runs.

## Layout of the project

- cells/: one block a file, hand-written SPICE (kt_bias, kt_stage1,
  kt_stage2, kt_neggm, kt_buffer, kt_coil, and the top kowtune.spice)
- benches/: plain ngspice decks (ac, noise, wake, osc, power, iip3), the
  shared fixture and the trim search (tune.ctl, tune_run.ctl)
- signoff/: the configuration, the limits copy and the pending list
- tests/faults/: planted faults, applied by signoff to a copy
- docs/: review table (review.md) and design notes (design-notes.md);
  doc/design_review.rst: review cases that held for the plan
