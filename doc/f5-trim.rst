=============================================
ennead-biquad: trim at the ends of the window
=============================================

1. Trim range
=============

The 5-bit trim scales both integrator biases by 0.76 + 0.015 code, and the
tester takes its code from the count N of eight test-mode periods, as the
datasheet describes in its section on test mode and trim. Entry F5 of the
design review holds the untrimmed centre at the 100 kHz setting to a design
window of 82 to 120 kHz, and a part at either end of that window must trim
to within 97 to 103 kHz.

To place a part at an end of the window, the fixture scales its PTAT bias
source by the parameter ``ibscale`` (1 by default). The kick, the signal
sources and the trim branches keep their nominal values, so only the bias
moves, as a spread of the chip's bias would move it. Decks take the value
that signoff restates at their end. The command benches read it from
``SIGNOFF_IBSCALE`` and restate it after the fixture, because the signoff
header sets it ahead of the fixture's default.

2. Running
==========

``make f5`` builds the counter and runs ``scripts/f5_trim.py``. The script
uses ``signoff sim signoff/biquad.toml BENCH --corner tt --samples 0 --at
ibscale=S`` in the steps below.

1. The ac bench at ibscale 1 gives the nominal centre.
2. For each target, the first scale is the target over the nominal centre,
   taking the centre as proportional to IB.
3. One correction uses the local exponent of centre against IB from the two
   ac runs, and an ac run at the corrected scale gives the untrimmed centre.
4. The trim bench runs at the corrected scale and prints the count, the code
   and the trimmed centre.

The table of results is written to ``build/f5/results.txt`` and the output of
every signoff run to ``build/f5/log.txt``. The target exits non-zero when a
trim does not give a trimmed centre.

3. Results
==========

The figures below were printed by one run of ``make f5`` on the tree of
this landing, at tt, with the integrator and the gain cell from their
extracted layout and the other blocks from the schematic. The untrimmed
centre at ibscale 1 was 103.74 kHz, and the trim bench used r = 1.006.

==========  =======  =============  =====  ====  ============
Target      ibscale  Untrimmed      Count  Code  Trimmed
(kHz)                (kHz)                       (kHz)
==========  =======  =============  =====  ====  ============
82          0.7888   82.00          971    31    100.28
120         1.1583   120.00         662    5     100.35
==========  =======  =============  =====  ====  ============

Both parts trim inside 97 to 103 kHz, with the 100 ns and with the 1 us
test edge (counts 970 and 663 with the slow edge, the same codes). The 82
kHz part takes the top code, so the trim has no margin left below that end
of the window.

The first record, on the first-cut cells, rejected the 82 kHz part: its
count ran 2.7 % below the AC centre and fell outside the tester's window of
602 to 986. With the count now within 1 % of the AC centre, the window
accepts it.
