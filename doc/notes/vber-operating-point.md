# Operating point of the reference blocks

## What failed

The first `refs_op` deck took 7.5 minutes for the 64 codes, and 12 minutes at 0 C, because most
operating points ended in source stepping after both kinds of gmin stepping had failed.

## Cause

With the vber block present, Newton iteration from the default guess fails at most codes, and at
0 C even from guesses near the solution. The open switches of the tree leave nodes that only
leakage defines, and the rppd model warns of voltages beyond its limits on the tap resistors
during the first iterations. Gmin stepping then fails each time, after a few seconds.

## Fix

The decks that run operating points (`refs_op.sp`, `loops_refs.sp`) give every node a 1 TOhm path
(`.option rshunt=1e12`, below 1 pA into the string), skip gmin stepping (`gminsteps=0`), and set
nodes near their solution with `.nodeset`, the taps and the tree included. The 64 codes then take
about 50 s. The 1 TOhm paths move I_C by about 0.002%, a hundredth of a trim step. Benches of the whole
sensor that start from an operating point with these blocks can take the same options.
