# Layout: coupling of the bias lines

After the spines moved over the rows, with each port's spine drawn down to the bottom edge, the
extracted int1 gave a settling error of 0.838 % at typical on the settle bench, against 0.048 %
on the schematic. The up step read higher at 450 ns than at the end of the stretched phase, a
slow recovery rather than a slow settling. Keeping the bias lines and j_mid two tracks and 1.5 um
of spine spacing from other wires brought it to 0.324 %.

Runs of that deck with chosen coupling capacitors of the extracted netlist moved to ground found
the rest of the cause.

| Couplings moved to ground | Settling error at typical |
|---|---|
| none | 0.324 % |
| VBPJ, VBPC, j_mid and DAC1's bias lines | 0.082 % |
| DAC1's bias lines VPB, VPBC, VNC, VNCC | 0.144 % |
| VBPJ | 0.258 % |
| VBPC | 0.327 % |
| j_mid | 0.325 % |
| storage gates, integrator node, copier inner nodes | 0.314 % |

The bias ports' spines ran in parallel from the bottom edge over the whole height of the rows, so
a kick on one bias line reached VBPJ and the DAC biases and moved the currents until the
reference blocks restored them. The fix ends each port's spine at its lowest track. The settling
error on the extracted int1 fell to 0.138 % at typical, 0.239 % at slow and 0.119 % at fast
(`signoff sim signoff/aubsit_int1.toml settle`). Those figures were taken while DAC1's units
were still split into narrow fingers, which the note "Layout: DAC1 units on narrow fingers"
describes. With that mended the extracted int1 gives 0.015 %, 0.448 % and 0.253 %, close to its
schematic, so the slow and fast corners miss the 0.2 % of the row as the schematic does.
