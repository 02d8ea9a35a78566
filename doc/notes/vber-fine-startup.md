# Start-up of the fine reference

## What failed

With the two-level trim, w*I_C settled within 1% 21.8 to 31.6 us after the start of the 10 us
supply ramp at the three corners at 0 C and 85 C (`signoff sim signoff/aubsit.toml startup`,
schematic), against 11 to 30 us with the first cut's vber at the typical and slow corners in an
earlier run of the same tree. The row allows 20 us, and the bias current J, which is taken from
I_P + w I_C, followed w*I_C and settled at 20.7 to 29.5 us.

## Cause

The gates of MPO, MPF and the legs hang on the node pf, 11.7 pF at typical, since MPO alone is
1,613 um2 of gate. In a scratch copy of the start-up deck with pf saved, pf follows VDD to 1.03 V
at 10 us at typical and 0 C and only then falls, pulled by MNX with an eighth of the R2 current.
It first falls at that current and then settles with the time constant of its capacitance over the
transconductance of MPF at 0.34 uA. A fit of pf's last approach, from 20 mV to 0.5 mV above its
level at 39 us, gives 2.4 us at typical and 0 C and 3.3 us at the slow corner at 85 C.

## What was tried

A start-up pull-down on pf (MKS, MKD, MKP), switched by a node that VNC pulls to ground once it is
up, did not help. In the same scratch run it pulled pf down to 0.07 V at 8 us, VNC overshot to
0.60 V, and pf came back from below with the same time constant, so the settling times of the
start-up bench stayed within 1.4 us of those without it. It was taken out again.

## Fix

MPF now carries five eighths of the R2 current at the finger density of MPO. MNX has five fingers
of the size of MNR and MNXC five fingers of the size of MNRC, MPF has 280 fingers instead of 56,
and its cascode MPFC is 5 um wide, at the density of MPOC. The current on pf grows five-fold while
its gate area grows from 1,826 um2 to 2,632 um2, so the time constant falls about 3.5-fold, and
pf also falls from its start five times as fast. MNRC and MNXC went from 16 um to 4 um long, since
at 16 um the five cascode fingers put 384 um2 of gate on nrc, which MPC charges with an eighth of
the R2 current, and nrc then held MNX back. MPC still copies an eighth, so the whole increase of
the block's supply current is in MNX.

The share was chosen from scratch runs of the start-up deck with netlist copies of the block at
three shares, each at the three corners at 0 C and 85 C. The figure is the bench's, the latest of
I_P, w*I_C and J within 1%.

| MPF share of the R2 current | Cascodes MNRC, MNXC | Start-up, worst | w*I_C within 1%, worst | Supply current added at typical |
|---|---|---|---|---|
| 1/8 (before) | 4 um by 16 um | 31.6 us | 31.6 us | |
| 4/8 | 4 um by 16 um | 17.7 us | 17.7 us | 1.0 uA, estimated |
| 6/8 | 4 um by 16 um | 17.4 us | 17.3 us | 1.7 uA, estimated |
| 4/8 | 1 um by 4 um | 16.3 us | 16.3 us | 1.0 uA, estimated |
| 6/8 | 1 um by 4 um | 15.7 us | 15.0 us | 1.7 uA, estimated |
| 5/8 (built) | 2 um by 4 um | 15.9 us | 15.4 us | 1.37 uA, `refs_op` |

The estimates are the added current of MNX at typical. At five eighths, cascode fingers 1 um by
4 um raised nrc by 51 mV at the slow corner against the former 4 um by 16 um, which takes headroom
from MPCC, while fingers 2 um by 4 um hold nrc within 18 mV of its former level at the three
corners (operating points of a scratch copy of `refs_op`), so the block has those.

Above five eighths w*I_C no longer sets the time. The PTAT core settles within 1% at 14.7 to
14.9 us at the slow corner, and J follows w*I_C by 0.5 to 0.7 us, so a larger share buys little
for its current.

## Results

Every figure below comes from the schematic. The start-up deck also holds the bias block, so its
figures may move a little as that block changes.

| Corner | Start-up, 0 C | Start-up, 85 C | w*I_C within 1%, 0 C | w*I_C within 1%, 85 C |
|---|---|---|---|---|
| tt | 13.3 us | 13.5 us | 12.7 us | 12.8 us |
| slow | 15.7 us | 15.9 us | 15.0 us | 15.4 us |
| fast | 12.6 us | 13.3 us | 12.6 us | 13.3 us |

These come from `signoff sim signoff/aubsit.toml startup --corner tt,slow,fast`. The row's limit
is 20 us, so the worst corner keeps 4.1 us. In a scratch copy of the deck with the trim pins at
codes 0 and 63 the figure is at most 16.2 us (slow corner, 85 C, code 0). pf's last approach now
has a time constant of 0.93 us at the slow corner at 85 C, fitted as above.

The trim figures hold (`refs_op` at the three corners, see the block's note). Fine steps are
0.2197% to 0.2234% of w and coarse transitions 0.2071% to 0.2387% over the corners, the range is
14.68% to 15.23% of w, and the largest step is 0.411 C at the slow corner. The unit copy on VNC and
VNCC is unchanged. The block draws 13.74 uA at typical, 1.37 uA more than before. The loop of
the block is untouched, and `vloop` gives the same margins as before to 0.1 deg and 0.1 dB.
