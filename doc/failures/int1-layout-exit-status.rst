int1 layout: a failed check that KLayout reported as success
============================================================

1 Seen
------

The layout script was run on a copy of spice/int1.sp with xcsn removed, to
check that a missing device stops the flow. `klayout -zz -r
scripts/int1_layout.py` printed nothing and returned 0, so make would have
gone on to extract whatever GDS was left in build/.

2 Cause
-------

The script stopped with `sys.exit(message)`. Inside KLayout this ends the
script but neither prints the message nor sets the exit code. The row
layout before it used the same call for a missing PCell and for a net
without a spine.

3 Fix
-----

Every check goes through one function that prints the message to stderr
and calls `sys.exit(1)`, which KLayout does pass on.

4 Results
---------

A removed device (xcsn), an added device (xm12) and a resized xm5n without
xm5p each stopped the script with exit code 1 and a message naming the
device.
