# Mid-supply reference dragged by the integrator

vhalf, a 12 kohm divider, is also the reference plate of the 6 pF common-mode integrator, and when cm_out moved quickly in fast settle it dragged vhalf by up to 50 mV at ff_hot. vhalf was the reference of every common-mode pair and of the x hold, so the loop chased its own reference.

The pairs and the x hold now use vmid, a second divider that carries only gates. The integrator and the trim pair stay on vhalf, since the trim pair reads the integrator's own voltage.
