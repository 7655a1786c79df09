# Second tail left on moved the P mid at ss_hot

The P ladder amplifier's second 40 uA tail was first left on in operation as well as during fast settle. ladder_taps then gave a mid error of 3.09 mV at ss_hot against the 2 mV limit (0.87, 0.68 and 1.14 mV at ss_cold, tt and ff_hot), and 2.2 to 3.2 mV at every code there, so it was a static offset rather than a gain loss. An operating point showed the nMOS mirror's drains at 60 mV: the cascode bias was set for 20 uA a side, and at 40 uA the cascodes' larger gate-source voltage pushed the mirror into triode. With the tail also left on, the P ladder loop had 59.4 deg at ff_hot.

The second tail now runs only while fast_settle is high, switched at its source, and ladder_taps gives 0.18 mV at ss_hot again (signoff sim runs of 2026-12-20). Doubling the mirror and cascode widths instead was tried in a run of the front and made the slow-corner wake-up worse, so it was not kept.
