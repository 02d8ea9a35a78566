# Comparator polarity

The second integrator delivers into Y2 its J2 source less a copy of its cell A, so the current
into the comparator is the negative of the cell A state. The loop needs d = 1 when that state is
positive, so d = 1 when the second integrator sinks current from Y2. The first cut decided d = 1
for a positive current into the comparator, and a conversion with it read 0 because the loop ran
away with d held at 0.

The decision stage is now a NOR of the replica stage output and the retimed reset, so it both
inverts the sense and forces d = 0 in reset. The reset pull-down and series switch on the replica
stage were removed with it.

The slave latch held its state with a weak ratioed keeper. In a whole-sensor run with time steps
of tens of ns the solver could land the slave on its other state while the master regenerated,
as the comparator bench had shown, so the slave's feedback now closes through a transmission gate
while PH2 is high and the slave holds statically.

The slave now takes the master's state during PH1 instead of after the fall of PH2, because with
complementary gates on one clock the master opened before the slave had closed and a new
decision ran through at the rise of PH2. PH1 never overlaps PH2, so D now changes just after PH1
rises, and the clock generator's window RC was lengthened so that PH1D trails PH1 by about 8 ns
and the decision still reaches the DACs first.

`benches/comparator.sp` now expects this polarity and timing. It checks D after each PH1 rise,
counts a D edge that comes before PH1 rises as a wrong decision, and times D from the PH1 rise
(see the comparator design note).

The clock generator of gate delays now puts PH1D 3.1 to 3.5 ns after PH1, so D, which settles
about 1 ns after PH1 rises, reaches the DACs 2.2 to 2.9 ns before PH1D (see the comparator's
design note and the settle bench).
