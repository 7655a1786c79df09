# Ladder mids crept after the fast-settle release

In the wake-up runs of 2026-12-20 the N taps drifted by 0.86 mV over the last 100 ns at ss_cold and the P taps by 1.97 mV at tt, against the 0.5 mV within which the wake-up script takes a final value, so neither corner gave a wake-up time. fast_settle runs to 400 ns with the ladder amplifiers' currents saved showed the mid error decaying with a time constant of about 100 ns after the release, while the pass current changed by some 16 uA.

The cause was the slew boosts. Each idles at a current that depends exponentially on the mid error (the pull-up at about 18 uA at ss_cold, the pull-down from 0.2 to 4 uA), and each reaches the mid through a mirror whose diode carries well under 1 uA at idle, so its pole sits near 2 to 3 MHz. The boosts thus formed a slow parallel path of a few mS, and the pass had to follow their drift. Reducing the pull-up's idle by a wider large side (256 um) left the tail as slow; a smaller small side (1 um) starved the pull-up at ss_cold, so that the N mid came up 40 ns later.

The boosts now run only during fast settle: their tails are cut and their mirror gates held off once fast_settle falls, and ladder_amp takes fast_settle as a port. Without the boosts' idle pull-up the pass nearly turned off at the extreme codes (mid hold 3.0 mV at ss_cold and ff_hot) and the P ladder loop fell to 55 deg at ff_hot, so the bleed pull-up went from 10 to 20 um (0.1 mA at tt). Cutting the boosts already at the start of the fine part was tried first: after the release the taps then stayed within 0.25 mV over the last 100 ns at ss_cold, but during the fine part the bleed lifted the N mid some 25 mV above its final value before the pass came on, so the N gates were still outside their 5 mV band at the first LO pulse and the wake-up run at ss_cold gave no value. In the runs of 2026-12-20 with the boosts on for the whole of fast settle the mid hold at extreme codes is 0.17 to 0.40 mV, every bias loop keeps at least 66 deg at the four corners, and fast_settle gives 0.93 mV at tt and 3.3 mV at ss_cold.
