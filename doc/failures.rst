Design failures
===============

Each entry gives what failed, its cause and the fix.

ctrl: WIN overlapped the precharge
  In the first ctrl run at tt, WIN rose 30 ps before PREB went high, because PREB passes through one more gate and
  its buffer. WIN now starts from T21, an RC stage after T20, which leaves about 0.12 ns between the two.

ctrl: SMP opened before WIN closed
  SMP rose 0.16 ns before WIN fell at tt, so CH would have shared charge while the replica stacks still
  conducted. The trip of the timing bitline now reaches SMP through an RC stage of about 0.25 ns.

ctrl: phases 40 % late
  With the first delay values, PREB rose at 2.9 ns and WPL ended at 4.1 ns, against 2.0 ns and 3.0 ns planned.
  The RC segment lengths were cut (for example 40 um to 28 um of rppd ahead of T15).
