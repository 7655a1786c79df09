# A ramp device outside the kit's model bins

The first version of the ladder amplifier's boost ramp used a 0.42 um by 20 um nMOS to discharge the ramp node. The front runs of 2026-12-21 at ss_cold and ss_hot stopped at once with the kit's BSIM4 parameter check (Pclm negative for that bin), while tt and ff_hot ran.

Fix: the device is 0.5 um wide, a width that the kit's bins cover at every corner and that bias_gen's slow tail already uses; the ramp was then set by its length, first 20 um and finally 8 um (ladder-amp-release-kicks.md).
