# Macro benches: loose tolerances fired the sense enable early

## Failure

To shorten the march, the macro decks were run with reltol 3e-3, trtol 20 and a 1 ns step limit. rw then failed at ss (18 and 16 of 28 bits wrong at -40 and 125 C) and at ff 125 C (16 of 28). At ss the data lines showed no split when sae rose, and at ff dout lagged one read behind.

## Cause

The settings were chosen on run time alone. A chain of eight delay lines at ss, 1.62 V and 125 C, the stages between clk and sae, gives 3.15 ns with a 5 ps step and reltol 1e-4, 3.36 ns with the default tolerances at any step limit from 0.1 to 1 ns, but 1.53 ns with those loose settings. The truncation-error control let the slow ramps of the long-L stages through in a few large steps, so sae rose before RD had opened.

The same deck rerun with a 0.05 ns step read every bit right at ss and at ff.

## Fix

The macro decks keep the default tolerances with gear integration and a 1 ns step limit, and add device bypass, which cuts the run time by a fifth and gives the same 3.36 ns on the chain. Any new setting must be checked on that chain before a bench uses it.
