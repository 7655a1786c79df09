# x settled over 65 ns with the gates held

With every gate held on its tap, each slice is a current source into its output, and x, which carries about 14 pF (C_dc, C_x and the eight gate couplings), follows the mean output through R_F with a time constant of about 65 ns. A loop that sensed the slice outputs or x then had that pole inside it, and x was still 0.2 V from mid supply 100 ns after en at ss_cold.

gate_settle now holds x to vmid with a follower amplifier, hard in the coarse part (0.84 mA tail) and through about 0.5 kohm in the fine part. The amplifier's output devices sit on x directly, so that the hold has a defined operating point, and their junctions, with the drawn bank's own wiring, took the shunt capacitor of the match down from 1 pF to 0.2 pF.

Three versions failed first. A 5T follower starved at ss_cold, where its nMOS pair cannot run at vdda/2. A current-mirror amplifier with eight-fold outputs carried 53 uA at balance from the mismatch of its source and sink mirrors, which stepped vbp_ref by 10 mV at the release at tt. The present follower's short input pair carried 28 uA at balance through drain-induced barrier lowering, until its input drains were cascoded to one level.
