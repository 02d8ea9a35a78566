# Integrator topology and the injection window

## Design

Each integrator is a pair of regulated-cascode copiers whose signal nodes are joined. Cell A samples
during PH1 and cell B during PH2, and the input enters the joined node while PH1D is high. With
both cells on one node, cell B stores 2J - I_A and cell A then stores I_A + u, so the pair is a
lossless integrator whose state does not depend on the match of the two J sources. The first
integrator's output is a quarter-size copy of cell B, which holds during PH1 while the second
integrator samples it. The second integrator's output for the comparator is a half-size copy of
its cell A, which holds during PH2. The comparator needs only the sign, and the half copy with its
J2/2 source saves 4.5 uA against the full copy of the first cut.

Each DAC copy is made of unit copies, one kit instance each, with the unit sizes of the design
constants: a PMOS of 8 um by 2 um with an 8 um by 1 um cascode on VPB and VPBC, and an NMOS of 8 um
by 8 um with an 8 um by 4 um cascode on VNC and VNCC. DAC1 has two units of each, DAC2 one. The
current that a steering pair does not inject goes to a dump node that a small follower holds at
the integrator node (see the note on the integrator dumps).

The load of each copier's regulating amplifier is a quarter J unit on VBPJ with a quarter of the
J cascode on VBPC, so that the amplifier output, which moves with the stored current, hangs on no
line that sets a signal current.

## Hazard found by analysis

With PH1D ending a few ns after PH1, as the plan first drew it, the input would leave the node
during the gap when both cells hold. The joined node would then carry the whole input, up to
5 uA, as an imbalance on about 150 fF for 10 ns or more, which slews it by hundreds of mV and
pushes the cascodes out of saturation before cell B samples. This was worked out on paper and not
simulated.

## Fix

PH1D rises a few ns after PH1 rises and falls a few ns after PH2 rises, and PH2D is its
complement. The input therefore leaves the node only while cell B already samples, and during the
gaps the node carries no imbalance but the charge of the switches. The integrators need only PH1D,
because the dump side of each steering pair is the complement of the injection. The second
integrator's input copy is steered into its node with the same window and dumped to the supply
otherwise, together with a matched PMOS source of J1/4 that takes the bias out of the copy.
