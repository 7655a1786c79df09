# Bias core settled over 40 ns after its start-up kick

At ss_cold the start-up device pulled vp to 0.07 V 10 ns after en, and vp then crept back to its working point with a time constant near 20 ns, because the core's 10 uA drove about 0.8 pF of mirror gates. Every mirrored current overshot, and vbn_ref sat 120 mV above its final value 15 ns after en and 30 mV above at 40 ns. A weaker kick only started the core later.

The core now runs at 20 uA with every output mirror half as wide, so vp carries half the gate area at twice the current. The switched tails of the fast common-mode pairs hang on a diode of their own, so that switching them does not kick vn.
