# Design failures

Each entry gives what failed, its cause and its fix. Entries without a fix are still open.

## Phase generator bench never left reset

The bench declared rst_n with an initial value of 0. Icarus then saw no falling edge on rst_n, so the asynchronous reset never acted and every output stayed unknown. rst_n is now declared without a value, so its first assignment is an edge from X to 0.

## $isunknown flagged known outputs

Under `iverilog -g2012`, `$isunknown` on the concatenated outputs reported unknowns on values that printed as 0 and 1 (392 false reports). The bench now tests `(^{ch1, ch2, sel}) === 1'bx`, which Icarus evaluates correctly.
