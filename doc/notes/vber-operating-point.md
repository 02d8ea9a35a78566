# Operating point of the reference blocks

## What failed

The first `refs_op` deck took 7.5 minutes for the 64 codes, and 12 minutes at 0 C, because most
operating points ended in source stepping after both kinds of gmin stepping had failed. Once gmin
stepping was skipped and nodes were guessed, the slow corner still fell back on source stepping at
all 72 points of the deck, with the first cut's vber and with the two-level one alike.

## Cause

With the vber block present, Newton iteration from the default guess fails at most codes, and at
0 C even from guesses near the solution. The open switches of the first cut's tree left nodes that
only leakage defined, and the rppd model warns of voltages beyond its limits on the tap resistors
during the first iterations. The remaining failure at the slow corner came from fixed guesses set
for typical. VPB is 0.65 V at the slow corner and 0.88 V at the fast one, against the 0.76 V
guessed, and the guesses of the PTAT core and the bias block must both be near for Newton
iteration to hold. With exact guesses for every node that `refs_op` sets, the fast corner failed
instead at 66 of 72 points, because the guesses of the taps hold only at code 32.

## Fix

The decks that run operating points give every node a 1 TOhm path (`.option rshunt=1e12`, below
1 pA into the string), skip gmin stepping (`gminsteps=0`), and set nodes near their solution with
`.nodeset`. In `refs_op` each guess outside the trim is now the parabola in the supply through the
solutions at code 32 at the three corners, since the supply tells the corners apart, and the taps
and the tree keep fixed guesses near their mid-code levels. All 72 points at each corner then
converge by Newton iteration alone, and the whole deck takes about 20 s a corner. The 1 TOhm paths
move I_C by about 0.002%, a hundredth of a trim step. Benches of the whole sensor that start from
an operating point with these blocks can take the same options.
