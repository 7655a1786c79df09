# Noise source resistor not at 290 K

The noise bench gave its 50 ohm source resistor temp=16.85 to hold it at 290 K. A check deck showed that ngspice then gives it the noise of 317 K, and without the parameter the resistor takes the corner's temperature. The noise figure is now one plus the added noise over the source's own noise at 290 K, with the source resistor's share taken out of the total by name, whatever its temperature.
