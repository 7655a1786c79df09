# swath-front

swath-front is a 915 MHz receiver front end for SAW-less sub-GHz radio chips, delivered as a hard macro in
SKY130. It is one quantized-analog (QA) voltage-mode receive unit: a lumped pi match on the board, four
AC-coupled inverter LNA slices whose biases are spread by DC-offset ladders, a 4-phase 25 % passive sampling
mixer with a capacitive recombiner, a static divide-by-two LO, and a degenerated transconductor per channel
that drives differential I and Q. A wake-up sequencer in synthesised logic brings the unit up from its enable
pin and starts the LO only once the bias has settled.

The offset ladders are what set the design apart. Slice k rests at an input offset of (k - 2.5) dV, so the
slices clip one after another and the 1.8 V supply no longer caps the input range.

```
 rf_in ─[board: C_ext, coil Q=10, pad]─ C_dc ─ X ─┬─ slice 1..4 ─ out1..4 ─ C_ac ─ sampling mixer ─ bb_gm ×2 ─ out_ip/in/qp/qn
                 (off chip)                       │   gates via C_c, R_B                 + recombiner (0.25 V)
 code_n, code_p ─ offset_ladder N/P + ladder_amp ─ vbn1..4, vbp1..4 ─ R_B ∥ gate_settle ─ slice gates
 X (low-passed) ─ slice common-mode loop ─ P-ladder reference;   bias_gen ─ currents, vbn_ref, vcm_mix
 clk_2lo ─ lo_gen (gated buffer, CML ÷2, 25 % phases, ÷16) ─ phases, clk_seq ─ wake_sequencer ─ fast_settle, fine_settle, lo_en, ready
```

The slice bank (the four slices with their gate capacitors, bias resistors, C_dc and the shunt capacitor at
X) is drawn in Magic from the kit's device generators by `layout/slice_bank.tcl`. The other blocks are
schematic netlists.

![Drawn slice bank](doc/slice_bank_layout.png)

## Results

Every figure below comes from one run, `make test` in the CI run of 2026-12-21 on a clean clone of commit
d20211c, at the corner that heads its column and with the ladders at their nominal code. The worst value of
the corner is given. The wake-up compares each slice bias with the unit's settled operating point. The Netlist column says whether the slice bank was simulated from its capacitance-only
extraction (extracted bank) or every block from its schematic. A dash means that the row runs only at other
corners, or that its bench gives no value there.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, -40 dBm, 5 MHz IF (dB) | ≥ 14 at tt, ≥ 10 | 21.20 | 22.23 | 21.83 | 19.09 | extracted bank | met |
| Active power (mW) | ≤ 25 at tt | 17.46 | – | – | – | extracted bank | met |
| Slice gain spread, 30 mismatch samples (dB) | ≤ 1.5 | – | 1.30 | – | – | extracted bank | met |
| Noise figure, match and slice bank, .noise estimate (dB) | ≤ 5 | 3.45 | 2.86 | 4.04 | 3.96 | extracted bank | met |
| Wake-up (ns) | ≤ 250 | 190.6 | 210.1 | no value | 209.5 | extracted bank | missed at ss_hot |
| Power-down current, powered down since power-up (uA) | ≤ 20 | 1.17 | 1.06 | 1.08 | 8.57 | extracted bank | met |
| Bias loop phase margin, lowest of the loops (deg) | ≥ 60 | 67.8 | 67.0 | 69.9 | 62.5 | extracted bank | met |
| Slice bank loop phase margin (deg) | ≥ 45 | 88.3 | 88.4 | 87.5 | 89.1 | extracted bank | met |
| Bias start-up (ns) | ≤ 100 | 6.4 | 10.1 | 9.8 | 4.9 | schematic, no bank | met |
| Sequencer reset test, unknown outputs | 0 | 0 | – | – | – | RTL | met |
| Q lead over I at the outputs (deg) | 80 to 100 | 89.7 | 92.3 | 96.9 | 90.3 | extracted bank | met |
| Ladder tap step at the nominal code (mV) | 10 to 15 | 12.33 | 12.30 | 12.21 | 12.72 | extracted bank | met |
| Ladder tap step, 30 mismatch samples (mV) | 10 to 15 | – | 11.29 to 13.71 | – | – | extracted bank | met |
| Ladder step against code, worst departure (%) | ≤ 5 | 1.94 | 3.97 | 1.42 | 2.60 | extracted bank | met |
| Ladder step against code, 30 mismatch samples (%) | ≤ 5 | – | up to 19.7 | – | – | extracted bank | missed in 24 samples |
| Ladder mid node at extreme unequal codes (mV) | ≤ 2 | 0.17 | 0.26 | 0.18 | 0.40 | extracted bank | met |
| Slice gate against its tap after 100 ns of fast settle (mV) | ≤ 2 | 0.90 | 1.95 | 1.60 | 1.64 | extracted bank | met |
| P taps at the fast-settle release against their final operating point, 30 mismatch samples (mV) | ≤ 2.5 | – | 2.07 to 23.1 | – | – | extracted bank | missed in 28 samples |
| Slice gate against its tap at the release, 30 mismatch samples (mV) | ≤ 2 | – | 0.07 to 2.00 | – | – | extracted bank | met, by 0.3 uV |
| Divide-by-two ratio at 2.2 GHz | 1.999 to 2.001 | 2.000 | 2.000 | 2.000 | 2.000 | schematic, no bank | met |
| Divider I lead over Q at 2.2 GHz (deg) | 80 to 100 | 89.9 | 95.6 | 88.6 | 88.2 | schematic, no bank | met |
| Divider I lead over Q, 30 mismatch samples (deg) | 80 to 100 | – | 92.4 to 97.3 | – | – | schematic, no bank | met |
| Transconductor V_SD - V_ov at the -20 dBm crest (mV) | ≥ 0 | 112 | 154 | 36 | 86 | schematic, no bank | met |
| The same at fast process, 85 C and 1.62 V (mV) | ≥ 0 | – | – | – | 89.7 | schematic, no bank | met |
| Smallest gap between LO phases (ps) | ≥ 0 | 35.6 | 61.8 | 70.6 | 26.9 | schematic, no bank | met |
| Mixer switch overdrive at the -20 dBm peak (mV) | ≥ 200 | 509 | 277 | 278 | 737 | schematic, no bank | met |
| Slice bank gain from rf_in into its mixer load (dB) | ≥ 14 | 17.07 | 17.27 | 16.72 | 16.16 | extracted bank | met |

The power-down figures hold for a unit that has been in power-down since power-up. After a receive period the
supply current takes many microseconds to fall to them, longest at ss_cold, so a duty-cycled receiver should
not budget its sleep current from them for the first microseconds after en falls.

The noise figure is the .noise estimate of the match and the slice bank into the mixer's load. At ss_hot,
the worst corner, the largest contributors to the output noise at 915 MHz in the same CI run are the 50 ohm source (44.6 % of the output noise), the slice transistors (26.7 %), the slice bank resistors (16.5 %), the board match (9.4 %), the ladders (1.3 %) and the mixer (0.9 %).

Rows that are missed or not built yet are on the pending list (`signoff/pending`) with their reasons and the
records of the attempts. In short, the wake-up is missed at ss_hot. There the fine common-mode loop integrates
the ladders' own settling as a bank imbalance, so at the fast-settle release the P gates lie about 7 mV below
the operating point that the slow common-mode pair reaches only microseconds later. 250 ns after en they are
7.3 to 7.6 mV from it, so the wake-up script gives no value. The same drift, under mismatch at ss_cold, keeps
the P taps at the release 2.07 to 23.1 mV from their operating point, and the code linearity of the ladders
misses under mismatch. The gate error at the release is met in its 30 samples by only 0.3 uV, so other draws
may miss it. Over the 5 ns before the first LO pulse the worst slice gate lies 0.64, 3.39, 12.2 and 1.00 mV
from its settled value at tt, ss_cold, ss_hot and ff_hot, against the 5 mV that the wake-up script allows
there (read from the raw files of the same CI run). The compression point, IIP3 and model agreement
need the real-number model, and the sequencer's slack and routing need its flow run, none of which is built
yet.

The slice bank alone (`signoff/slice_bank.toml`) passes DRC in KLayout and Magic, LVS in netgen and its gain
row (16.16 dB at the worst corner, ff_hot) on the extraction at the four corners, in the same CI run.

The crossed corners that the operating ranges allow (slow and cold, fast and hot at 1.62 V, passives
against transistors) were run once outside CI. `doc/crossed_corners.md` records the runs and what failed.

## Tools

You need the machine's EDA set: ngspice, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog,
the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with venv, and `signoff`, the sign-off
command that judges the project's benches, layout and faults against the specification's limits. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

The measurement scripts use numpy and scipy, and the tests use pytest. The Makefile installs them into
`build/venv` from `requirements.txt`.

## Use

Run the unit at typical and print its conversion gain, power and I/Q phase:

```
make typical
```

Run the tests (pytest, the slice bank's layout, then `signoff run` on every configuration in `signoff/`):

```
make test
```

Both commands do their own set-up on a fresh machine of this kind. `make bench BENCH=noise CORNER=ss_hot`
runs one bench at one corner while you work, `make layout` draws the slice bank into
`build/layout/slice_bank.gds`, and `make layout-plot` redraws the picture above from it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_in | in | RF from the board's pi match, DC-blocked on chip |
| clk_2lo | in | 1.83 GHz CMOS clock (twice the LO) |
| en | in | High (at the vdda level) to receive, low for power-down (asynchronous). Hold low until vdda and vddd are up |
| code_n0..14, code_p0..14 | in | Static ladder codes, three 5-bit segments each (0..4 outer low, 5..9 middle, 10..14 outer high). 16 in every segment is the nominal, equal-offset code |
| out_ip, out_in, out_qp, out_qn | out | Differential I and Q baseband, each pair into 2 kohm differential plus 0.5 pF a pin |
| ready | out | High once the wake-up sequence is complete |
| vdda, vddd, vss | supply | Analog and LO supplies (both 1.62 to 1.98 V), ground |

## Planted faults

Two deliberate bugs, each a patch that `signoff` applies to a copy of the project, show that the checks can
fail. Nothing in the product switches them on.

| Patch | Slip | Must fail |
|---|---|---|
| `tests/faults/dac_bit_weight.patch` | bit 3 of an offset-ladder DAC drawn with four units instead of eight | ladder code linearity (`signoff/swath_front.toml`) |
| `tests/faults/gate_bias_via_missing.patch` | the via that lands each nMOS gate bias resistor on its gate left out of the layout script | LVS of the slice bank (`signoff/slice_bank.toml`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One leaf block a file: slice_bank, gate_settle, boost_switch, offset_ladder, ladder_amp, bias_gen, sampling_mixer, lo_gen, bb_gm |
| `top/` | rx_unit (every analog block) and swath_front (rx_unit and the sequencer), which the benches include |
| `rtl/` | The wake-up sequencer in SystemVerilog |
| `flow/` | Yosys synthesis of the sequencer to sky130_fd_sc_hd |
| `layout/` | The slice bank's Magic script and the script that plots it |
| `benches/` | ngspice benches, with the board model, nominal codes, unit sources and the shared front in `benches/include/` |
| `scripts/` | Raw-file reading and the measurements, and the gate-netlist to SPICE conversion |
| `tests/` | pytest cases, the sequencer's Icarus reset test and the planted faults |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | The design review tables, the crossed corners, the notes on design failures and records of single runs |
| `model/` | Empty until the real-number model is built |

## Continuous integration

`.ci/run` installs the system packages it needs, checks for the machine's tools and runs `make test`.
The whole CI run of commit d20211c, with both planted faults, from a clean clone with an empty HOME, took 3894 s
(about 65 minutes) on the 8-core machine on 2026-12-21, over the 30 minutes that it should stay under. The
signoff run of the unit's rows took 3709 s of that. The same work took 1593 s in the CI run of commit b48829e
earlier that day. In the run of d20211c the four conversion-gain runs, whose bench did not change, took 19 to
25 minutes each against 10 to 11 minutes in the run of b48829e, and the four wake-up runs 31 to 39 minutes
against 17 to 19 (read from the times of their run files), so most of the difference is the machine's speed
during that run. The wake-up runs now add an operating point of 12 to 14 s and run on one thread, which a
separate run of their first 40 ns at tt, with the machine otherwise idle, measured 14 % slower than ngspice's
default threads. No sample count was cut.
