# Layout fault without its header

## Failure

The sign-off of biquad1 stopped in the faults check with "tests/faults/cap_unit_into_i_bank.patch must say in its first lines that it is a deliberate test bug", while every other check passed.

## Cause

The patch was made again with `diff -u` after the core was redrawn, and the two lines that say it is a deliberate test bug were not put back in front of it.
`patch --dry-run`, which was used to check it, reads past any text before the first hunk, so it did not show the loss.

## Fix

The two lines were put back, and `signoff run signoff/biquad1.toml --only faults` caught the fault by lvs.
When a fault patch is made again, check its first lines as well as that it applies.
