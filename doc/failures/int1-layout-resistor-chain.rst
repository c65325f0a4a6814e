int1 layout: series rppd segments shorted at the wrong end
==========================================================

1 Seen
------

The first LVS run of the drawn int1 (signoff run signoff/int1.toml --only
lvs) reported 18 rppd in the layout against 11 in the schematic, with ports
outp and outn each carrying an extra rppd end. Every resistor drawn as more
than one segment (xrb, xrlp, xrln, xrsp, xrsn) was affected.

2 Cause
-------

Long resistors are drawn as segments of at most 40.5 um placed side by side
and joined head to head in Metal1. The first segment's top head is the
resistor's terminal, but the script joined segments 0 and 1 at the top too,
so the terminal was shorted to the joint and the first segment was left
hanging between two points of one net.

3 Fix
-----

Segment i is joined to segment i + 1 at the bottom heads when i is even and
at the top heads when i is odd. The free end of the chain is at the bottom
for an odd count and at the top for an even count, and its pin goes to the
channel on that side.

4 Results
---------

LVS matched with the next run (commit ff5b4c9, signoff run --only lvs).
