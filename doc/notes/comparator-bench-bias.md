# Comparator bench: bias stand-in

The comparator bench made VBPJ with a diode-connected PMOS of w=4u l=2u fed by 4.5 uA, which was
the size of the comparator's J device in the first cut. The comparator's J device is now one unit
of the bias block (w=16u l=2u ng=2), so the stand-in set J to about four times its value in the
sensor, and the quarter-J load of the replica to four times its own. The supply current, the gate
node's slew and the offset that the bench printed would then have described a comparator biased
far above the one in the sensor.

The stand-in now copies the bias block's reference devices, a cascoded J unit (w=16u l=2u ng=2 with
a w=16u l=0.5u ng=2 cascode) fed by 4.5 uA for VBPJ and a w=2u l=6u diode fed by 1.25 uA for VBPC,
so the comparator's J carries 4.5 uA as in the sensor.
