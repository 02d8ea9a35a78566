# Layout: slow sample lines

With every spine right of the rows, the sample-switch gates of int1 ran about 100 um from the
sample inverters in the first two rows to their spines and back, and sample_a carried about
115 fF of wiring. The extracted int1 on the settle bench at typical gave a non-overlap of
0.561 ns from cell A's gate falling to cell B's rising, against the 1 ns of the project's row
`clock_nonoverlap`, since the 0.3 um inverters drove the extra load with slow edges.

The fix gives every net that is not a capacitor plate a spine over the rows near its pins. The
sample lines fell to about 12 fF, and the non-overlap came back to 1.45 ns at typical, 1.62 ns at
slow and 1.45 ns at fast (`signoff sim signoff/aubsit_int1.toml settle`, extracted).
