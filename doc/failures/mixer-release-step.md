# Baseband common modes moved after the fast-settle release

In the wake-up run at ff_hot the baseband common modes drifted by 1.00 mV over the last 100 ns, so the run gave no value. Two causes were found, and neither is the channel charge of the precharge switches, which is below 0.5 mV.

The first is a step at the release. Once the LO runs, the sampling and recombination switches set the hold nodes 4.4 mV (ss_hot) to 7.3 mV (ff_hot) below m_k. The precharge switches held them at vcm_mix for the 18 ns between lo_en and the release, so at the release they jumped by that much. The second, which sets the drift, is the slice outputs' common mode. It still rises by about 25 mV over the 200 ns after the release at ff_hot, as the P gates and x settle, and C_ac passes its slope into R_mix. m_k then sits C_ac R_mix times the slope above vcm_mix. With 1 pF and 11 kohm, and the lag of the 24 pF that R_mix charges, that came to about 17 ns times the slope.

The hold nodes and the sampling capacitors are now precharged from m_k through 12 kohm and 36 kohm, and only m_k keeps its direct switch to vcm_mix. With the LO running, the switching sets the hold level and the resistors pull it back by only 3 %. R_mix went from 11 to 4.4 kohm and C_ac from 1 to 0.5 pF, which cuts the coupling from 10.9 ns to 2.2 ns. In mixer_release at ff_hot the hold step fell from 4.1 to 1.6 mV, the common modes no longer leave their 5 mV band after the release (3.1 ns before), and the drift fell from 1.10 to 0.28 mV. In the unit's wake-up runs the baseband drift is now 0.13 mV at tt, 0.02 mV at ss_cold, 0.24 mV at ss_hot and 0.24 mV at ff_hot.

Three attempts came before that. With R_mix at 1.7 kohm and the resistors returned to vcm_mix, the drift was 0.19 mV, but the mixer_chain bench with a 750 ohm source (the slices' in-phase output impedance at 915 MHz) lost 1.6 dB of gain. Returned to vcm_mix, the resistors also lifted m_k by about 1 mV while the LO ran, which came back as a step. R_mix of 6 and 4.4 kohm with C_ac at 1 pF left 0.59 and 0.44 mV of drift. The chosen values cost 0.7 dB of conversion gain at tt (21.69 dB against 22.38 dB with the first-cut mixer). Most of the remaining drift follows the slices' common mode, and it goes once that settles sooner.
