# Conversion-gain window

The conversion gain is read as the 5 MHz component of each differential output over one IF period, from 100 to 300 ns after the unit starts from its operating point. The hold nodes start that run away from their final common mode, so the window could sit on a settling common mode and lean on the outputs' common-mode rejection. This record checks that the figure does not depend on where the window starts.

## How it was run

The conversion_gain deck that signoff wrote for each corner was copied, its transient was lengthened from 300 to 350 ns, and ngspice ran it outside CI on 2026-12-20. scripts/conversion_gain.py then read the same raw file twice, over 100 to 300 ns and over 150 to 350 ns (`--available-mv 3.1623 --if-mhz 5`). The mixer was the one with the 0.5 pF C_ac, 4.4 kohm R_mix and resistor precharge, before its precharge switches were widened from 0.42 to 2 um. Those switches are off throughout this deck. At tt the 100 to 300 ns figure equals that of the signoff run of the unchanged deck.

## Results

gain_db is the lower of the I and Q gains.

| Corner | 100 to 300 ns (dB) | 150 to 350 ns (dB) | Difference (dB) |
|---|---|---|---|
| tt | 21.6892 | 21.6894 | 0.0002 |
| ff_hot | 19.3511 | 19.3518 | 0.0007 |

The difference is far below 0.05 dB at both corners, so the window's start does not move the figure. ss_cold and ss_hot were not run this way.
