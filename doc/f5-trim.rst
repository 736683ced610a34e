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

3. Results on the old cells
===========================

This is the run on the old, first-cut cells (``cells/`` as of commit
258cb3a), and it must be repeated on the redesigned cells. Every figure is
from the schematic at tt and was printed by one run of ``make f5``. The
untrimmed centre at ibscale 1 was 104.21 kHz.

The two trim runs gave the figures below.

==========  =======  =============  =====  ====  ============
Target      ibscale  Untrimmed      Count  Code  Trimmed
(kHz)                (kHz)                       (kHz)
==========  =======  =============  =====  ====  ============
82          0.7795   81.99          1001   none  rejected
120         1.1586   120.01         686    5     100.94
==========  =======  =============  =====  ====  ============

The 120 kHz part trimmed to 100.94 kHz, inside 97 to 103 kHz. The 82 kHz part
was rejected by the tester's count window of 602 to 986, so it got no code.
The window is fixed in counts, while the counted frequency runs 2.7 % below
the AC centre (N = 1001 against 81.99 kHz is a ratio of 0.975). The lowest
AC centre that the window accepts is therefore about 83.4 kHz with r = 0.973.
Without the window, N = 1001 converts to code 30 (factor 1.21). The 82 kHz
case of F5 stays open until the window or the untrimmed centre moves.

The run took 4 min 3 s of wall time. The ac runs took 7 s to 9 s each, and
the trim runs 89 s (82 kHz) and 115 s (120 kHz).
