Design review
=============

The plan's review found nine failing cases, a second reading of the plan and the specification
added three, a reading of the revised plan (parasitics, avalanche elements, full grid and corners)
added five, a reading of the findings and cell sections added four (row 19 built so far), a probe
of the nine models at the third review added one, a trial of CI on a second machine added one, and
checks of the self-heated device against ngspice's own DC and transient runs added eight, a
playback probe of the 0.4 V edge added one, a playback of the written subcircuits at their own
bias points added one, and a reading of the documents for the subcircuits' band and stage added
one. Each row gives the case, its severity as the review set it, what the design does about it,
and the test or run that covers it. Parts not built yet say so; their rows stand in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - The fixed-slope bias search does not converge at (0.4 V, 3 mA), and one miss failed the whole
       session.
     - high
     - Secant steps on ln Ic, the first on the device's own gm; 12 steps at most; an unreached point
       is recorded with its last Ic and the session goes on.
     - tests/test_benches.py: 3 mA reached within 0.1% in 6 steps; 5 mA recorded unreachable at
       4.13 mA, the other rows kept.
   * - 2
     - With self-heating on, \|Y22\| differs from the isothermal device by 8% to 24% at 1 GHz, which no
       Fig. 1 element can follow.
     - high
     - Extraction from a device held at the junction's rise, first the isothermal card with
       ``dtemp``, now the frozen device (case 25); playback against the self-heated reference from
       4.88 GHz (case 24); the thermal residue is a finding at every bias point.
     - tests/test_benches.py (frozen Ic within 1e-9 of the self-heated one);
       tests/test_extraction.py at (1.2 V, 1 mA), 27 C, and tests/test_hot_corners.py at (1.2 V, 1 mA)
       and (1.6 V, 2.37 mA), 125 C: P1 window spread at most 2%, every \|Y\| within 5% of the
       self-heated reference at 5 GHz.
   * - 3
     - At low current the omega squared term of (1) dominates P1 from 10 MHz, so a constant window
       gives a negative go.
     - high
     - Sweep from 1 kHz; P1 read as the intercept of a line against omega squared.
     - tests/test_benches.py: at 1 uA and 8 uA P1 within 1% of the 1 kHz value; from 10 MHz the
       1 uA case has no flat constant window.
   * - 4
     - The open-collector flyback reads RE 20% low when the emitter current is inferred from Ib.
     - high
     - Substrate on its own source, emitter current measured; the intrinsic saturation voltage's
       logarithmic drift fitted beside the slope (it is worth 1.1 ohm).
     - tests/test_benches.py: 28.67, 20.96 and 36.40 ohm against 28.52, 20.82 and 36.22 ohm. The RE
       mismatch finding is not built yet.
   * - 5
     - Log interpolation of a negative go gives NaN, so the Z12/Z21 fault would end in a simulator
       error.
     - high
     - Log interpolation only where all four corners are positive; negative elements written as
       they are; non-finite values rejected by the writer. A held-out point the model cannot serve
       is played with no model, so a broken extraction fails on a value.
     - tests/test_model.py (a table with one negative go); the z12_z21_exchanged fault fails
       playback.y21_error_pct with 100% and no simulator error.
   * - 6
     - The kit writes npn13G2 without le or we, so a geometry check reads nothing.
     - medium
     - Every npn13G2 line carries le=0.9u we=0.07u (cells/npn13g2_1.sp). The geometry check and its
       cases are not built yet (they come with the cells).
     - pending: thex:cells:geometry.
   * - 7
     - In quasi-saturation (0.4 V to 0.6 V above 1.8 mA) bilinear interpolation misses \|Y\| by 64% to
       114%.
     - medium
     - The full grid runs from 0.4 V and to 4.22 mA. Rows of 0.05 V below 0.7 V and columns of
       eight per decade above 1 mA are added where the curvature at grid points predicts more than
       half the bound; the saturation boundary is reported.
     - tests/test_refine.py (the prediction against its closed-form value, the rule at half the bound
       in both orders);
       tests/test_avalanche.py plays (0.45 V, 1.33 mA) and (0.45 V, 2.05 mA) at 27 C, which still
       miss (6.2% and 15.6%, expected failures whose cells are left out), and (0.525 V, 1.33 mA)
       and (0.525 V, 2.05 mA), which pass. tests/test_hot_corners.py plays the same points at
       125 C: (0.45 V, 2.05 mA) has no model (an expected failure, its cells left out), the other three
       pass.
   * - 8
     - A 5% gap between NE and NF moves \|Y21\| by only 4.8%, so the NE-for-NF fault may not be caught.
     - medium
     - The fault entry names the held-out point (0.95 V, 1.54 mA), inside the model, where the
       predicted change is 12.9%.
     - tests/test_faults.py (the named point is a target; 1.33 uA is not, at 2.3%); the fault plays
       the named point back at 12.4%.
   * - 9
     - Each statistical instance draws its own area, so benches on separate instances de-embed
       another device.
     - medium
     - Not built yet: the Monte Carlo bench.
     - pending: thex:montecarlo.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 10
     - Sign-off plays back one corner (the locked hbt_typ_27C) while the plan ships nine models, so a
       faulty hbt_wcs model at 125 C would ship unjudged.
     - high
     - Each of the nine models has its own [[corner]] entry in signoff/hybrid_pi.toml beside the
       locked hbt_typ_27C, and the playback bench judges each one.
     - The sign-off run of this release plays all nine back within 5% in every class (worst 4.79%,
       Y22 at hbt_bcs 125 C); doc/method.rst gives each model's figures. The fault that builds
       hbt_wcs at 125 C from hbt_bcs fails the corner-order row and that corner's playback.
   * - 11
     - Coverage counts only the grid's own cells, so trimming a failing region keeps it at 100%.
     - high
     - Coverage is the area, in ln Ic and Vce, of the cells the written model serves over the
       planned region fixed beforehand (Vce 0.4 V to 2.2 V, Ic 1 uA to 4.22 mA). Every left-out
       cell stands in models/left_out.csv and in signoff/pending with its measured error.
     - the playback run: coverage_pct = 14.6 (pending); python -m thex.pending checks that each
       left-out cell has its row and still fails.
   * - 12
     - The grid stops at 1.6 V, short of the card's 2.0 V validity.
     - medium
     - The grid runs to 2.2 V with the avalanche elements Rbc and gav in the circuit; where the base
       current reverses, Rbe and gbe' are negative and are written as they are.
     - tests/test_avalanche.py: at 2.0 V to 2.2 V and 5.6 uA to 10 uA Rbe and gbe' are negative and
       every element has a value; (2.05 V, 7.5 uA) plays back within 5%, (2.15 V, 7.5 uA) misses Y11
       by 9.1% (an expected failure, its cell left out). The playback of the full grid gives
       coverage_pct = 87.5 (pending: hybrid_pi:spec:coverage).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 13
     - Every 125 C session stops on ngspice's singular-matrix warnings (at 0.4 V, 4.22 mA, and for
       hbt_wcs even at 1.2 V, 1 mA), and any warning fails the whole session, so no 125 C model can
       be built.
     - high
     - The cause is the self-heated device's first Newton iterations from the junctions' guess: the
       thermal node runs away and VBIC's temperature limiting receives NaN, even at 1 uA. Every deck
       now starts the thermal node at 0 K (``.nodeset``), and the first Vbe falls by 2 mV per kelvin.
       A session that still warns runs again a row, then a point per deck, each from the nearest
       converged point; a point that still warns is unreachable with the warning as its reason.
       Warnings keep failing any run that is not rerun.
     - tests/test_hot_corners.py: sessions at hbt_typ, hbt_bcs and hbt_wcs, 125 C, on the grid 0.4,
       1.2, 2.2 V by 1 uA, 1 mA, 4.22 mA, complete; tests/test_session_retry.py runs the rerun on a
       stand-in deck. On the full grids all nine sessions run without a warning; (0.4 V, 4.22 mA) on
       hbt_wcs is unreachable at every temperature (forced gain 1.7 to 1.8, so saturated).
   * - 14
     - At 125 C the cold bench's C(V) fit gives Cbcp = 1.48 fF (hbt_typ) and 1.59 fF (hbt_wcs) against
       0.59 fF, because a sweep to +0.4 V passes the card's linearisation point fc p(T) (pc falls to
       0.345 V), and de-embedding that would take off more than half of Cbc + Cc.
     - high
     - Each C(V) fit stops 0.1 V below fc p(T) at the run's temperature and at +0.1 V forward at
       most; an rms error above 1e-5 of the reading fails the bench. The overlaps of every
       temperature are compared with those at 27 C.
     - tests/test_cold_bench.py: at -40, 27 and 125 C on hbt_typ, hbt_bcs and hbt_wcs Cbep and Cbcp
       lie within 0.07% of their 27 C values; the same 125 C readings fitted to +0.4 V fail on an rms
       error of 0.43%. Every non-27 C extraction compares its overlaps with its own 27 C bench.
   * - 15
     - The substrate branch taken off as one capacitance and a constant 423 ohm misses the card's
       Rsub parallel to Csub, whose real part falls to 207 ohm at 20 GHz and 36 ohm at 100 GHz; Rbb at
       31.6 uA then has no flat window and Y22 misses by up to 3.2%.
     - high
     - The branch is taken off as its admittance measured by the cold bench at every frequency of
       the sweep, at the bias point's collector-substrate voltage; the model carries a junction, a
       series resistance and a parallel R and C fitted to it over 1 to 200 GHz.
     - tests/test_cold_bench.py: a known circuit with overlaps and such a branch returns every
       element within 1% through the cold bench and the chain; Rbb at 31.6 uA from 0.6 V to 0.8 V
       is read from flat windows (spread 0.56% to 0.59%).
   * - 16
     - With Rbe and gmo from DC, the avalanche transconductance gav is over-determined: read from
       Y21 at 2.2 V, 3 mA it has the opposite sign to the reading from Y11 and gives a negative go.
     - medium
     - gav is read from Re Y11, the expressions are written with gbe' and gm', and the Re Y21
       difference is kept at every point as the check on the DC gmo (``gm_check``).
     - tests/test_closed_forms.py: known circuits with Rbc and gav, one with 1/Rbe negative, come
       back within 1% through ngspice and the chain; tests/test_avalanche.py at (2.2 V, 3.16 mA):
       gav from Y11 is -2.5e-4 S with go positive, Re Y21 agrees within 5%, and gav from Re Y21
       alone would take the other sign and a negative gbe'.
   * - 17
     - The planned rectangle includes deep saturation (at hbt_wcs, 27 C the search at 0.4 V, 4.22 mA
       stops at 3.28 mA with Ib = 1.89 mA), so coverage of the whole rectangle can never reach 100%.
     - medium
     - A saturation rule fixed before any run (forced gain Ic/Ib positive and below 10) cuts the
       planned region; cells with a saturated corner are neither planned nor counted, and their
       held-out points are not played. The boundary is in the model's metadata.
     - tests/test_refine.py: the rule just inside and just outside 10, and a reversed base current,
       which is not saturation; coverage against its closed-form value with a saturated cell. At
       hbt_typ, 27 C no point is saturated (least forced gain 34); the other corners come with
       their models.

Findings and cells
------------------

A reading of the plan's sections on findings, cells and Liberty, mapping, sign-off and CI added rows
18 to 21. Row 19 is built; rows 18, 20 and 21 come with the cells and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 19
     - The findings rules would act at the extraction's noise floor. At hbt_typ 27 C, Cce at (1.0 V,
       1 mA) read 0.033 fF on its window and -0.124 fF over the whole range, and widening moved Cce
       by -185% at (1.6 V, 100 uA). A sign rule on the value alone and a 2% fall rule would print
       window noise as device findings and merge it into regions to avoid.
     - high
     - Each of go, Cbe and Cce carries an absolute uncertainty, the larger of its window's spread and
       its widening movement. A sign or a fall is a finding only beyond the uncertainty of the points
       compared (the root sum square of two for a fall); below it the point is printed as unresolved
       with both numbers, stands in signoff/pending, and stays out of the regions.
     - tests/test_findings_rules.py: a negative value at 1.01 and 0.99 times its uncertainty, and a
       fall past 2% both past and within the combined uncertainty, in both orders. The run of
       ``thex findings`` on the nine models (commit 5bcad41) turned 51 sign and fall judgments into
       unresolved points: hbt_typ 1 (sign 1, fall 0) at -40 C, 7 (4, 3) at 27 C, 4 (0, 4) at 125 C;
       hbt_bcs 4 (2, 2), 13 (5, 8), 14 (8, 6); hbt_wcs 2 (2, 0), 4 (2, 2), 2 (1, 1). On the
       corrected windows of the present extraction the spreads are a few parts per million (the
       median over the nine models is 4e-6 for Cce, 3e-6 for Cbe and 1e-12 for go), so the rule
       decides the sign of most small Cce values; at (1.0 V, 1 mA) Cce is now 0.033 fF with
       a movement of 0.02%, a resolved positive value.

Probe at the third review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 22
     - The playback held one point per cell, its centre, so a miss near one grid point was never
       played. At hbt_bcs, 125 C, (0.9 V, 133.4 uA) the model missed Y22 by 5.68% and at hbt_wcs,
       125 C, (0.401 V, 421.7 uA) by 6.58%, inside served cells whose centres played within the
       bound. Each cell has a corner whose Cbc/Cc split had flipped (Cbc -2.77 fF and Cc 4.97 fF
       beside 1.3 to 1.7 fF and 0.6 to 0.7 fF), while the sum Cbc + Cc stays determined, so
       interpolating each element alone built circuits that no extraction produced. 105 grid points
       of the nine models had a negative Cbc or Cc.
     - high
     - The held-out set holds the centre of every cell and a point halfway to one corner, the corner
       taken in turn across neighbouring cells, and all four such points in a cell with a corner
       whose extracted Cbc or Cc is negative. The playback checks that its list is exactly the
       rule's. At a grid point with a negative Cbc or Cc the split is taken from the neighbours and
       the other six elements are solved again with it held (doc/method.rst, Split of Cbc and Cc).
       88 of the 105 points are carried; 17 keep their values. The carry brought back 7 left-out
       cells, each with a flipped corner, and the new points left 7 others out. One of those
       (hbt_bcs, 125 C, 1.6 V to 1.7 V, 10 uA to 17.8 uA) has a carried corner, and it misses Y11
       by 5.65% at the same point with that corner as extracted.
     - tests/test_split_cases.py plays the two points from the committed readings of their flipped
       corners, 0.42% and 0.60% with the split carried against Y22 5.68% and 6.58% as extracted;
       since the frozen device (case 25), 0.39% and 0.58% against 1.5% and 7.3%, the hbt_bcs corner
       flipping less.
       tests/test_split.py: the rule on a 3 x 3 table with the flipped corner in each of the four
       positions of the last cell, off the grid in both axes, a closure just inside and just past
       2%, and the solve with the split held on a known circuit. tests/test_grid.py and
       tests/test_playback.py: the held-out rule and its checks, a point on a grid point failing.
       ``make models`` and ``signoff run signoff/hybrid_pi.toml`` at the commit that closed the
       case (doc/method.rst, The nine models).

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 23
     - CI was green only on the machine that built it. With the distribution's python3.11 (3.11.2)
       ``TarFile.extractall`` has no ``filter`` argument, so every reader of a packed session fails;
       with a newer Python on an AVX-512 host, ``thex.pending`` finds 78 rows false, because numpy
       and OpenBLAS choose their kernels by the CPU and the ill-conditioned points follow them.
     - high
     - The session archive is unpacked after a member check of our own (regular files and folders,
       relative names, no ``..``) on every Python. The arithmetic is pinned in thex/arithmetic.py
       before numpy loads (numpy's X86_V3 targets only, OpenBLAS's Haswell kernels on one thread,
       numba for generic x86-64) and read back once numpy has loaded; package versions are fixed
       in constraints.txt. The points that the arithmetic decides are tabled in doc/method.rst
       (Arithmetic). The playback store's key also covers the OSDI files and the ngspice binary.
     - tests/test_session_archive.py: ``../outside``, ``/absolute``, a symbolic and a hard link
       each fail. tests/test_arithmetic.py: the committed point hbt_typ, -40 C, 1.9 V, 1 uA gives
       all 144 numbers of its row bit for bit, in process and with numpy's AVX-512 targets turned
       off, while the x86-64-v2 setting moves 50 of them; numpy imported first, other dispatch
       targets, another BLAS core or thread count each fail. tests/test_playback_store.py: a
       changed OSDI copy and another ngspice binary each run afresh. ``.ci/run`` on a clean clone
       with the distribution's Python 3.11.2 and again with 3.11.7 first on the path.

Fifth review
------------

Two checks of the findings with decks of their own and sinusoidal transients found cases 24 and
25, a targeted playback probe case 26, and a reading of the changed Benches and Playback sections
the rest. The runs below are ``make models``, the surveys and ``signoff run
signoff/hybrid_pi.toml`` of the commit that closed them (doc/method.rst, Self-heating and The nine
models).

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 24
     - ngspice 45's AC of the self-heated npn13G2 closes the thermal loop with the wrong sign. At
       hbt_typ, 27 C, 2.2 V, 4.22 mA Re Y21 below the pole reads 17.13 mS against 46.34 mS from
       operating points and a settled transient step (25.01 mS isothermal). Above the pole
       \|Y22\| is off by 2.45% to 2.57% at 5.03 GHz, half the playback's bound.
     - high
     - The self-heated reference is the frozen device's three-port with the thermal loop closed in
       numpy, the device's part of the thermal row turned back to its right sign. The playback gate
       uses it; ngspice's AC is recorded and its errors printed beside the gate's, gating nothing
       (stretch rows). The sign error stands in signoff/pending (thex:ngspice:self_heated_ac).
     - tests/test_thermal.py: with ngspice's sign the closure reproduces ngspice's self-heated AC to
       1e-9; with the right sign Re Y21 at 1 kHz lies within 1e-4 of the DC gm (46.34 mS, loop gain
       0.4605); ngspice's AC against the DC gm is a strict expected failure. ``thex transient``
       (case 29) confirms the reference within 0.009% at three points. Against the reference the
       models of the release before missed Y22 by 5.14% to 5.70% in four models that ngspice's AC
       had passed.
   * - 25
     - With self-heating off and ``dtemp`` set to the rise the card is another device away from
       27 C: at hbt_bcs, 125 C, 2.2 V it carries 4.370 mA at the heated Vbe against 4.217 mA, and
       its Y22 lies 23% from the self-heated device's, so the thermal-residue findings at 125 C and
       -40 C measured this mismatch.
     - high
     - The extraction reads the frozen device, ``npn13G2_5t`` with its thermal terminal held at the
       rise, whose Ic must match the bias search's to 1e-9 or the point fails. The dtemp device's
       mismatch stands in signoff/pending (thex:ngspice:dtemp_device).
     - tests/test_thermal.py: at that point the frozen device matches to 1e-9, and the dtemp device,
       at 4.3691 mA against 4.2165 mA, is a strict expected failure. The thermal residue findings
       fell from 79 (up to 23%) to none; the largest residue over the band is now 2.82% (hbt_bcs,
       -40 C, 1.9 V, 4.22 mA, 5.02 GHz).
   * - 26
     - One quarter point per cell, taken in turn, missed a cell whose error grows towards one corner:
       at hbt_typ, 125 C, the served cell 2.0 V to 2.1 V, 1.78 mA to 2.37 mA read Y22 5.82% and Y12
       5.63% at (2.075 V, 2.2 mA) and Y22 5.68% at (2.09 V, 2.0 mA) against ngspice's AC.
     - medium
     - All four quarter points and the centre in every cell; the two points played by name in the
       hbt_typ, 125 C model.
     - tests/test_grid.py and tests/test_playback.py: the rule, the named points and a list without
       them failing. The two points play at 0.68% and 0.70% in Y22 and 0.85% and 0.83% in Y12
       against the reference, so the cell stays served. The held-out points grew from 547 to 736
       per model to 1161 to 1686; 62 cells left the models and 96 came back.
   * - 27
     - Rb and RE came from ambient benches but were taken off a junction 105 K hotter: at hbt_typ,
       27 C, 2.2 V, 4.22 mA NF came out 1.29 and gmo 30% above the card's intrinsic gm.
     - high
     - The flyback and hot-Z benches run on the frozen device at rises of 0 K to 125 K, and each
       point takes Rb, Rc and RE at its own rise, linearly between them; the card comparison keeps
       the 0 K values.
     - tests/test_extrinsic_rise.py: gmo within 3% of VBIC's own gm at the frozen device's
       operating point (2.1%, 2.4% and 0.4% at hbt_typ 27 C and 125 C, 2.2 V, 4.22 mA, and -40 C,
       0.6 V, 3.16 mA), against 32%, 15% and 12% with the ambient values; the interpolation off the
       benches' rises, in the last interval and outside them.
   * - 28
     - The 1e-9 Ic match failed at ordinary points with ngspice's default tolerances (4 of 10, up to
       4.4e-8) and with a rise rounded to six digits (8 of 10, up to 1.6e-6).
     - medium
     - ``reltol=1e-9``, ``vntol=1e-12``, ``abstol=1e-15`` in the frozen circuit and the bias search's,
       and the rise handed over as the operating point's own vector.
     - tests/test_thermal.py: ten trial points over the sections and temperatures match to 1e-9; a
       rise rounded to six digits (1.3e-7 at hbt_typ, 27 C, 2.2 V, 4.22 mA) fails the point with
       both currents in its reason; a missing holding-source current, a garbled line, a renamed
       column and a missing file each fail the run. No point of the nine models failed the match.
   * - 29
     - A 1 mV sinusoid reads \|Y11\| 0.110% off the frozen device's own AC at hbt_bcs, -40 C,
       0.6 V, 4.22 mA, 5.03 GHz, so a 0.1% transient check would fail a correct reference.
     - medium
     - A 0.25 mV drive; the fundamental fitted with an offset and a slope over ten periods after
       five, at 400 points a period.
     - tests/test_transient.py: the frozen device against its own AC within 0.0083% at 5.02 GHz
       (1 mV read 0.1045%).
   * - 30
     - The transient check at 5 GHz and 40 GHz, both drives, at one point per temperature, was
       estimated at 3.5 core-minutes, which the nine-models stage cannot hold.
     - medium
     - 5 GHz in CI, 40 GHz under ``make report``. Counting the run in periods rather than thermal
       time constants, with the slow tail fitted, cut a point to under a second.
     - ``thex transient``: 2.6 s to 2.9 s for the three points at 5 GHz and 3.7 s to 4.0 s at
       40 GHz on one core; the CI stage time is in doc/method.rst (Budgets).
   * - 31
     - Base and collector drives with the holding source's current give only the power terms; the
       closure also needs dIb/dT, dIc/dT and the thermal node's own term.
     - low
     - A third drive on the holding source in the frozen AC.
     - The closure tests of case 24.

Probe of the 0.4 V edge
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 32
     - (0.401 V, 1.603 mA) missed Y22 by 5.1% at hbt_typ 27 C: refinement skipped 1.33 mA before
       its own 2.37 mA column showed the bend.
     - low
     - Refinement repeats until a pass adds nothing; the point is played by name.
     - tests/test_avalanche.py, tests/test_refine.py

Subcircuits at their own bias point
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 33
     - Four hbt_typ 27 C subcircuits missed at their own point (Y22 2534% at 2.1 V, 3.16 uA).
     - low
     - The writer plays each, leaving out misses.
     - Row own_point_misses; tests/test_own_points.py

The subcircuits' band and stage
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 34
     - The documents gave 4.88 GHz to 41.24 GHz only as the playback's band, and did not say that
       the substrate network ends on the emitter.
     - low
     - README and Model views state both.
     - None; documents only.

Found while building
--------------------

* The Fig. 1 placement of Cbc and Cc in the plan is the other way round from the appendix: (14) to
  (20) hold exactly with Cc at the inner base and Cbc at the outer base. doc/method.rst gives the
  placement that the writer uses.
* The printed (10) to (13) miss Cc by 21% to 47% and Cce by 72% to 100% on known circuits, so the
  elements are solved so that the expressions match on their windows (doc/method.rst).
* ngspice 45 steps ``ac dec`` differently over less than a decade; the held-out frequency list and the
  playback's sweep follow its rule.
* The card's weak avalanche leaves the Fig. 1 circuit from about 1.1 V; the grid was extended to
  0.6 V to keep 30 held-out points inside the model.
* Forward cold readings above about 0.2 V carry diffusion charge (at +0.4 V it moves Cbep by 0.12%),
  so the C(V) fits stop at +0.1 V as well as below fc p(T).
* The card's substrate branch starts at ``rbp``'s node, which it shares with the extrinsic
  base-collector junction: seen from the collector it carries ``rbp cjep/cjcp`` beside
  ``rbp + rs``, and it couples to the base by up to 2.3% of its admittance at 200 GHz, which a shunt
  at the collector cannot take off (doc/method.rst, Findings).
* The C(V) fit's bound from its largest residual is not a guarantee: Cbep lies 1.4 bounds from the
  card's ``cbeo`` (pending: thex:cold:cbep_bound).
* The line scans of P1 and P3 kept only windows whose spread lay within 1e-12 of the narrowest
  windows' lowest relative to that spread, without the 1e-12 floor that the tie rule itself uses.
  Where P1's series is a straight line to rounding (every point of the hbt_typ 27 C table), the
  scan therefore took a narrow window over a wide one whose spread ties within the floor. The
  compiled scans follow the rule as written, so P1's first-pass window is wider at 333 of the 336
  points with readings, and P1 moves by 5e-14 (median) to 8.5e-11.
* The Cbc/Cc/Cce split is not fixed by the readings to better than the path of the Gauss-Newton
  steps: the truncated pseudo-inverse never steps along the near-null direction, so where a step
  lands on it depends on the Jacobian. Finite differences and exact derivatives agree to 1e-8 of a
  row's largest entry (tests/test_readings.py), yet with the finite-difference solve run on the
  same readings, of the 2295 solved element values of the hbt_typ 27 C table 652 differ beyond 1e-9
  and 20 gain or lose a value (pending: thex:solve:reference), and at hbt_bcs, 27 C,
  (0.6 V, 178 uA) the split moved onto its flipped form (Cc -1.16 fF, Rbb 96 ohm against -0.26 fF
  and 70 ohm), so the cell from 0.6 V to 0.65 V and 100 uA to 178 uA missed Y22 by 6.0% and was
  left out until the split was carried (case 22).
* ``python -m thex.corners --write-left-out`` compares the sections only where all three written
  models serve, so on models whose metadata already leaves a card-order cell out it could not find
  that inversion again and dropped its row. An earlier card-order row now stays while its bias point
  still inverts (tests/test_corners.py).
