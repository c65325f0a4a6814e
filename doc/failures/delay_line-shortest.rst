Delay line: shortest loop delay above 0.1 Ts at slow
====================================================

Seen
----

With the DAC2 gate buffer and the window stop copy in place, the delay
probe of the comp bench (schematic, commit 154c04d) gave a loop delay of
0.067 Ts at typ, 0.114 Ts at slow and 0.043 Ts at fast for dsel = 0. At
slow the comp sweep therefore starts at 0.118 Ts instead of 0.1 Ts. The
first landing gave 0.115 Ts, so the new buffer neither helped nor hurt
much at slow.

Cause
-----

The path from clk0 to the DAC2 output holds the bypass ladder of the line,
the retiming flip-flop and the DAC2 buffer and switch. The dline bench gave
0.718 ns for the ladder alone at slow, and the ctrl bench 0.35 ns from the
dout edge to the DAC2 output crossing. The ladder passes five transmission
gates of 1u and 2u in series, each loaded by a select gate and the input of
its section.

Attempt
-------

Bypass gates of 2u and 4u (select gates unchanged) brought the ladder to
0.462 ns at slow (dline bench on a copy of commit 00558fb, schematic),
which would put dsel = 0 near 0.098 Ts. The steps then went wrong: the
largest was 0.886 ns against 0.78 ns, and code 16 came out 0.17 ns shorter
than code 15, because the wider gates load the section outputs and the
caps were fitted for the narrow gates. The caps must be refitted at typ and
the line checked at every corner before the wider gates can be used, so
the line is unchanged in this revision.
