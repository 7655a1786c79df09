# Telescopic ladder amplifier: input window and wake-up

The ladder amplifier's gain stage is now a telescopic stage: a pMOS pair with its n-wells on the tail, pMOS cascodes and a low-voltage cascoded nMOS mirror. Its output drives the nMOS pass device directly, with the standing pull-up, the Miller capacitor and the slew boost around it. The DC loop gain of the ladder loops is 61 to 90 dB and their margin 64.8 deg (P, ss_cold, fast_settle high) to 85 deg.

## Input window

At 1.62 V no single pair takes both mids at ss_cold (0.51 V for P, 0.87 V for N). An nMOS-input telescopic stage needs its inputs shifted up, but its output then sits above 0.8 V at ss_cold and above 1.4 V at ff_hot, where the pass gate wants 0.55 to 0.75 V. A pMOS input pair with a short channel (0.2 um) has a window of about 0 to 0.7 V at ss_cold and its output can drive the pass gate at every corner. Both inputs are shifted down by 10 uA through matched 40 kohm resistors (0.3 V at ss_cold, 0.5 V at ff_hot), and the pMOS cascode gate follows the tail through a narrow diode, so the pair keeps about 0.1 V of drain headroom wherever the input sits. The mid error at the extreme codes is at most 0.78 mV (ff_hot).

The first version biased the tail from the long-gate pMOS reference. At ss_cold that reference came up 45 ns after en, and when the P reference dipped to 0.36 V at wake-up the shifted inputs pulled the tail and the internal nodes 0.5 V below ground. Every pMOS current now comes from one short reference diode, and an nMOS from the bias node keeps the tail above ground.

## Wake-up

The telescopic stage delivers at most its 40 uA tail, and the Miller capacitor drags the pass gate with the mid. When the N mid rises at wake-up the pass gate is pulled up and the pass fights the boost, and when the P mid falls the gate is pulled below threshold and the pass then takes tens of ns to come back. A replica clamp holds the gate about 0.2 V under its working point, and a second clamp sinks from the gate once a 1/32 replica of the pass carries more than 5 uA, so the pass never takes more than about 0.16 mA while the N mid rises. Both clamps are off at rest.

With them, fast_settle.fs_err_mv is 0.86 mV at tt (1.69 mV before), 1.98 mV at ss_hot (1.98 mV) and 2.33 mV at ff_hot (2.53 mV). At ss_cold it is 4.56 mV against 2.23 mV before. There the P pull-down pair loses its headroom once the mid is about 0.2 V above its reference, the pass gate is still at its clamp, and the P mid sits 0.2 V high 60 ns after en and 34 mV high at 105 ns. That moves the slice common mode and, through the coupling capacitors, the N gates.

These attempts did not close ss_cold without losing tt or ss_hot (fs_err_mv at tt, ss_cold, ss_hot, ff_hot):

| Attempt | Figures |
|---|---|
| Pull-down boost 1:32 at 0.4 mA peak instead of 0.1 mA | 3.75, 2.63, not run, not run |
| Dead zone of 3 uA in both boost mirrors, pull-down 1:8 | 5.85, 0.89, not run, not run |
| Lower clamp held at a minimum pass current of 10 uA, with the dead-zone pull-down | 3.10, 1.18, 3.60, 1.64 |
| Upper clamp raised to 0.32 or 0.64 mA | 0.74 or 0.41, 4.82 or 5.43, not run, not run |
| Lower clamp 16 times stronger at the same level | 0.63, 4.39, not run, not run |

A faster gain stage would need more tail current than its input window allows at ss_cold and ff_hot (a 80 uA tail moved the N input at ff_hot out of the window and gave a 97 mV mid error), or a smaller Miller capacitor, which took the margin under 60 deg.
