# Comparator bench: small cases at the fast corner

The comparator bench checked known cases of +20 nA and -20 nA, which the first cut's offset of
13 nA at the fast corner allowed. With the comparator biased as in the sensor, its threshold at the
fast corner (ff, 1.26 V, 85 C) lies at +23 nA, so the four +20 nA cases decided d = 1 and the bench
counted 8 wrong decisions. The bench also timed D on the edges at 3 us and 4 us, and the second of
them came after a +20 nA case, so the wrong decision moved the edge by a whole cycle and the delay
read 4000 ns.

The small cases are now 60 nA, beyond the 50 nA that the offset may take, and D is timed on the
edges at 2 us and 3 us, which follow cases of 4 uA. The ramp still gives the threshold to about
5 nA, and its decisions beyond 50 nA are still counted.
