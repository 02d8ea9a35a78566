# Layout: DAC1 units on narrow fingers

The first drawings of `aubsit_int1` split each of DAC1's source units, MP1A and MP1B on VPB and
MC1A and MC1B on VNC, into two halves of 4 um width placed A B B A between dummies, for a common
centroid. Their references in the PTAT and vber blocks are single 8 um fingers. LVS matched, since
it merges parallel halves, but in weak inversion a 4 um finger carries less current a micron than
an 8 um one. With int1 extracted, the noise bench's span S1 fell 5 to 12 % below the schematic's,
and a scratch read of the extracted switch currents at typical gave 2 w I_C of 4.49 uA against
5.50 uA on the schematic and 2 I_P of 4.18 uA against 4.04 uA. That moves mu at mid-code from about
0.42 to 0.48, far beyond the trim range. The same error had made the settling figures of the
extracted int1 look better than the schematic's at the slow and fast corners.

The fix draws each unit as one 8 um finger, as its reference is, with the two units of each source
side by side between dummies. The sum that a source steers then has its centroid at the group's
centre, which is what the DAC's ratio to its reference needs. The noise bench's S1 at fast came
back to 10.81 uA against 10.87 uA on the schematic, and the settling error on the settle bench to
0.0147 % at typical, 0.448 % at slow and 0.253 % at fast (`signoff sim signoff/aubsit_int1.toml
settle`, extracted), close to the schematic's 0.048 %, 0.445 % and 0.255 %.
