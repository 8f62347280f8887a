* ---------------------------------------------------------------------------
* hold.sp: the macro at its running state before a whole-circuit run
* ---------------------------------------------------------------------------
* The run starts from the DC operating point with vout forced to vstart,
* and pg held low where the deck sets gholdpg = 1, and the macro runs so
* until thold, which the deck sets beside its tran line, when both are let
* go over 1 ns. The pump's boost nodes hold their charge for microseconds,
* so a run that starts from set levels keeps them; after 1 us of running at
* a held output they sit near where a start from 0 V leaves them at the
* same output (design notes, section 4.46). The deck saves its waves from
* thold on, and they are measured from there.

.param ghold=1 gholdpg=1
vhold    holdctl 0      pwl(0 1 {thold} 1 {thold+1n} 0)
bhold    vout    0      i = {ghold} * v(holdctl) * (v(vout) - {vstart})
bholdpg  pg      0      i = {ghold * gholdpg} * v(holdctl) * v(pg) * 1m
