Kusari-Ring: cases from the second reading of the plan
======================================================

Four cases found by reading the plan, before the parts they concern existed. Each is put in
this project's own words with what was run to show it and where it stands. None of these parts
is built yet (band search, medium hops, DCO-gain calibration, the loop model): each rule below
is written into the part's description (``rtl/loop_filter.sv`` and ``rtl/kusari_logic.sv``
headers) and each case is a row of ``signoff/pending`` until its part and its test exist.

1. Drift held in lock
---------------------

At ss a coarse step is about 2.45% and the medium range about 2.9%. If the two coarse codes
nearest 3.2 GHz lie about 1.22% either side of it at mid-scale medium, either choice needs about
six medium codes from mid-scale, leaving about 0.23% of medium range plus 0.15% of tracking on
that side. Warming from -40 to 125 C at about 30 ppm/C moves the ring about 0.5%, so the medium
code reaches its rail with no coarse hop and lock is lost inside the specified range; the three
fitted corners need not land on this case, so the stated 1.4% held is not shown. Shown by
arithmetic from the band plan; no circuit run yet (the dco bench prints the steps it needs).

Rule: before the medium rail, hop to the neighbouring coarse band using a coarse/medium code pair
matched during calibration; state the worst-case drift held; the model runs a full temperature
drift from the worst starting medium code. State: not built yet (pending row
``drift_coarse_hop``).

2. Medium hops and the 25 ps jitter limit
-----------------------------------------

Over 64 cycles a tracking LSB drifts about 6.55 TDC LSB; a drift measured from two end codes is
uncertain by up to 2 TDC LSB, 0.3 tracking LSB on the medium step, and the gain measurement adds
about 0.38, so a hop can be off by about 0.7 tracking LSB rather than 0.3. Steps measured beside
the starting code and reused elsewhere add about 0.5. In lock the half-LSB error corrects only
about 0.24 tracking LSB a cycle, so the phase can walk to the next TDC boundary (19.5 ps) before
the integrator catches up; with the limit cycle that is about 31 ps peak to peak. Shown by
arithmetic; no run contains a hop yet.

Rule: each drift is computed from all 64 codes (sum of the second half less the first), every
medium step is measured this way, and the model judges TIE through several hops with unequal
steps. State: not built yet (pending row ``medium_hop_tie``).

3. Coarse count resolution against band overlap
-----------------------------------------------

One count in 256 is 0.39%, but at ss adjacent bands overlap by only about 0.45%. A coarse code
1.52% fast and its neighbour 0.93% slow can both read three counts off, so the faster may be
kept; it needs eight medium steps where mid-scale has seven on that side, and the remaining
0.19% exceeds the 0.15% of tracking, so start-up fails although the other band would lock.
Shown by arithmetic; the band search is not built.

Rule: after the medium search, if the medium code is within two of either rail or drift remains,
repeat it on the neighbouring coarse code and keep the result nearer mid-scale; the logic bench
carries this case. State: not built yet (pending row ``band_search_neighbour``).

4. Model agreement with a wrong oscillator gain
-----------------------------------------------

With Kp = 0.05 and one cycle of latency a 5 LSB error is only partly corrected in ten cycles.
``scripts/step_response_share.py`` iterates the quantized loop's equations for ten cycles (no
circuit): at the designed gain the phase moves 1.96 LSB, at half the gain 1.08 LSB; the
difference is 17.6% of the step, inside a 20% bound on the step, but 44.9% of the phase moved.
So a model whose DCO gain is half the transistors' would pass a comparison made as a share of the
step, and its calibration would hide the error in the bandwidth row while its dither steps, and
so its jitter, are half size.

Rule: keep the specification's row, and add a project row: the difference in phase moved over
the ten cycles, as a share of the phase the transistors moved, at most 20%, with the
free-running drift subtracted from both. The loop bench already prints ``moved_lsb`` (phase moved
towards lock in its ten transistor cycles); the model and the comparison are not built yet
(pending row ``model_moved_share``).
