Method
======

THEX treats the kit's VBIC model of npn13G2 as a device on a probe station. One ngspice session per
(device, corner, temperature) biases the device, runs its small-signal two-port, and hands the
Y parameters to the extraction of Dousset et al., "Wideband closed-form expressions for direct
extraction of HBT small-signal parameters for all amplifier bias classes" (sections 2 and 3). The
result is an element table of the Fig. 1 hybrid-pi at every bias point, interpolated subcircuits
between them, and a playback against the full VBIC model at bias points and frequencies that the
extraction never read.

This release covers npn13G2 with Nx = 1 at the hbt_typ, hbt_bcs and hbt_wcs sections of
cornerHBT.lib, each at -40 C, 27 C and 125 C.

Device and benches
------------------

The device is ``cells/npn13g2_1.sp`` with ports c, b, e, s, and every instance carries
``le=0.9u we=0.07u``. The same file holds the frozen device ``npn13g2_1_5t`` (ports c, b, e, s, t),
the kit's ``npn13G2_5t`` with its thermal terminal brought out, so that a source can hold the
junction at a given rise above the ambient. Each run folder gets the kit's ``.spiceinit``,
``PDK=ihp-sg13g2`` and the corner by section name; ngspice runs with one thread.

========================  ====================================================================
bench                     what it does
========================  ====================================================================
``flyback_re.sp``         open collector (0 A source), substrate on its own 0 V source, Ib
                          from 0.1 mA to 1 mA; RE from Vce against the measured emitter
                          current
``flyback_rc.sp``         open emitter, collector held at 0 V; Rc from Ve against the
                          collector current
``hotz_rb.sp``            open collector, Ib of 1, 2 and 5 mA, Z at 1 MHz; Rb as the intercept
                          of Re(Z11 - Z12) against 1/Ib
``cold.sp``               self-heating off; Vbe from -1.0 V to +0.4 V at Vce = 0, then Vce from
                          0.1 V to 2.0 V at Vbe = 0, substrate on its own 0 V source, and the
                          same again with the substrate tied to the collector
                          (``cold_tied.sp``); the overlaps Cbep and Cbcp, the junctions and the
                          substrate branch (see Parasitics)
``session.sp``            self-heated device: bias search and ngspice's self-heated AC from
                          1 GHz to 60 GHz, which is recorded and gates nothing; frozen device
                          (``frozen.cir``, loaded as a second circuit) at the point's rise: AC
                          from 1 kHz to 200 GHz with the base, the collector and the thermal
                          source driven in turn, and the forward Gummel sweep
========================  ====================================================================

The flyback and hot-Z benches run on the frozen device with its thermal terminal held at 0, 25, 50,
75, 100 and 125 K in turn, so that each bias point's Rb, Rc and RE can be taken at its own junction
temperature (Self-heating). At 0 K the frozen device is the ambient one, and those values are the
ones compared with the card. The cold bench runs with self-heating off, at zero bias.

The open-collector flyback does not give RE as a plain slope. About a fifth of the base current
leaves through the substrate (0.193 at hbt_typ), and the intrinsic saturation voltage moves by
about 14 mV per e-fold of current, which a straight line reads as 1.1 ohm. We therefore fit
``Vce = a + RE Ie + m VT ln Ie`` with the measured emitter current. ``thex extract`` gives

=========  ============  ===========  =================
section    flyback RE    card ``re``  hot-Z Rb / ``rbx``
=========  ============  ===========  =================
hbt_typ    28.69 ohm     28.52 ohm    23.15 / 25.86 ohm
hbt_bcs    20.98 ohm     20.82 ohm    20.90 / 22.76 ohm
hbt_wcs    36.41 ohm     36.22 ohm    25.42 / 28.97 ohm
=========  ============  ===========  =================

The flyback has an offset of its own. With the collector open, ``rci`` carries the parasitic
transistor's base current, and on a copy of the card with ``re`` set to 1 micro-ohm the same bench
reads 0.180 ohm at hbt_typ, 27 C. That is the whole of the 0.170 ohm by which the kit's card reads
high, and of the 0.21% to 1.92% (0.07 ohm to 0.44 ohm, growing with temperature) that the findings
report over the nine models. Rc comes out at 52.8 ohm against ``rcx`` = 52.0 ohm at hbt_typ
(tests/test_benches.py runs the same benches). The card's values are read from the kit's files at
run time and never written into a model.

Corners and temperatures
~~~~~~~~~~~~~~~~~~~~~~~~

``thex extract --all`` (``make models``) runs the extrinsic benches and the session of all nine
(section, temperature) pairs side by side, up to the core count with one thread each, and then
extracts each model. Every model gets its own [[corner]] entry in signoff/hybrid_pi.toml beside the
locked hbt_typ_27C (hbt_wcs_125C with ``hbt = "wcs"`` and ``temp = 125``, hbt_bcs_m40C for -40 C),
so the playback bench judges each of them.

At 125 C every session first stopped on ngspice's singular-matrix warnings. The cause is the
self-heated device's first Newton iterations: from the junctions' initial guess the power is large,
the thermal node runs away, VBIC's temperature limiting receives NaN, and ngspice steps gmin. It
happens for every cold operating point of a hot card, even at 1 uA. Each deck therefore starts the
thermal node at 0 K of rise (``.nodeset``), which removed every warning on the full grid at all nine
corners. The bias search's first Vbe also falls by 2 mV per kelvin from 0.75 V at 27 C. Should
ngspice warn all the same, the session is run again a Vce row per deck, and a row that warns again a
point per deck, each started from the nearest point that converged; a point that still warns is
unreachable, with ngspice's words as its reason. Only convergence trouble is run again; any other
error fails the run. No warning is ever let through.

Parasitics
~~~~~~~~~~

The card is not free of pad-like elements. ngspice's VBIC puts the overlaps ``cbeo`` and ``cbco``
between the outer terminals, where the paper puts Cbep and Cbcp, and its parasitic substrate
transistor hangs a collector-substrate junction (``cjcp``) with ``rbp``, ``rs`` and the
subcircuit's Rsub parallel to Csub (400 ohm, 21.5 fF) from the collector to the substrate, which
our benches hold at the emitter's potential. The cold bench measures them, in the paper's order
(its section 3.1), before any hot reading.

Each capacitance is the zero-frequency intercept of Im(Y)/omega against omega squared over 0.1 to
1 GHz: the base-emitter branch ``Y11 + Y12``, the base-collector branch ``-Y12``, and the substrate
current over the voltage of the collector inside Rc. Each branch is then fitted with
``Cov + Cj (1 - V/p)^-m`` (the substrate junction without Cov), the two linear terms solved for
every (p, m). The law holds only below the card's linearisation point fc p(T), and p(T) falls
with temperature (pc is 0.345 V at 125 C), so each fit stops 0.1 V below fc p(T) at the run's
temperature, with p(T) read from the card by VBIC's own law. Forward readings above about 0.2 V
also carry diffusion charge (at +0.4 V it moves Cbep by 0.12%), so no fit goes above +0.1 V. A fit
whose rms error exceeds 1e-5 of the reading fails the bench.

The base-emitter junction is weakly graded (m = 0.12), so its overlap hardly bends the curve. Each
fit therefore reports its sensitivity, how far a change of 1e-4 of the readings can move each
value, and the bound that its own largest residual gives. An overlap within its bound is not
resolved and is taken as zero, and a negative overlap beyond it fails. With the substrate tied to
the collector, the collector-emitter reading must fall below 1e-3 of its value, which shows that
it is the substrate junction.

``make model`` at hbt_typ, 27 C (reports/parasitics_hbt_typ_27c.md, written by ``make report``) gave

===========================  ==========  =====================  ==========  ==============
element                      measured    card                   ratio       sensitivity
===========================  ==========  =====================  ==========  ==============
Cbep                         0.20705 fF  ``cbeo`` 0.20705 fF    0.9999992   5.66 fF
Cbcp                         0.59000 fF  ``cbco`` 0.59000 fF    1.0000002   0.570 fF
substrate junction at 0 V    1.5042 fF   ``cjcp`` 1.5042 fF     0.99999995  0.0004 fF
===========================  ==========  =====================  ==========  ==============

A change of 1e-4 of the readings would move Cbep by 27 times its value. It is resolved only
because ngspice writes twelve digits: the fit's rms error is 7e-13 of the reading, and its largest
residual gives a bound of 1.1e-7 fF. That bound is not a guarantee. Cbep lies 1.6e-7 fF from
``cbeo``, because reading errors that the C(V) law absorbs do not show in the residual, and the
case stands in signoff/pending (``thex:cold:cbep_bound``). The overlaps stay within 0.07% of their 27 C values at -40 C and 125 C on hbt_typ,
hbt_bcs and hbt_wcs, and the same 125 C readings fitted to +0.4 V fail on an rms error of 0.43%
(tests/test_cold_bench.py).

The substrate branch is not one capacitance and one resistance: through Rsub parallel to Csub its
real part falls from about 423 ohm below 1 GHz to 207 ohm at 20 GHz and 36 ohm at 100 GHz. It is
therefore kept as its admittance at every frequency of the extraction's sweep (1 kHz to 200 GHz),
for each Vce of the collector sweep in 0.05 V steps, and read at a bias point's collector-substrate
voltage ``Vce - Ic Rc`` by linear interpolation. A voltage outside the sweep is an error. For the
model, a junction, a series resistance and a parallel R and C are fitted to that admittance over
1 to 200 GHz at every bias point. At Vcs = 0.1 V the fit gives 1.4376 fF, 35.6 ohm, 398.7 ohm and
21.47 fF, against the card's 1.4377 fF, 23 ohm (``rbp + rs``), 400 ohm and 21.5 fF, and its worst
error over the band is 0.056% over the whole table (373 points). The series resistance is not the card's
``rbp + rs``, because ``rbp`` also feeds the extrinsic base-collector junction ``cjep``, and seen
from the collector the branch carries ``rbp cjep/cjcp`` (13.3 ohm at 0.1 V) beside it; the test
compares the fit with that hand value.

Taking the parasitics off changes the elements materially. The ``make model`` run of commit
c3294dc, which added this step, against the run of the release before, gave (before / after)

==============  ===================  =================  ===============  ==================
bias point      Rbb                  Cbc                Cc               Cce
==============  ===================  =================  ===============  ==================
0.6 V, 31.6 uA  no value / 66.7 ohm  0.656 / 0.678 fF   1.26 / 0.648 fF  1.25 / -0.014 fF
1.0 V, 31.6 uA  36.6 ohm / no value  0.651 / -2.30 fF   1.15 / 3.52 fF   1.17 / -0.349 fF
0.6 V, 1 mA     39.0 / 53.2 ohm      -0.772 / 0.950 fF  2.81 / 0.494 fF  -0.500 / 0.035 fF
1.0 V, 1 mA     39.6 / 53.3 ohm      -0.795 / 0.807 fF  2.65 / 0.457 fF  -0.604 / -0.003 fF
==============  ===================  =================  ===============  ==================

The false Cce of about 1.2 fF at low current is gone, Cbc is positive at 1 mA, and Rbb at
31.6 uA is read from a flat window (spread 0.59% against 2.09%) from 0.6 V to 0.8 V. From 0.9 V at
low current the solve drifts instead along the direction in which Cbc, Cc and Cce trade (at 1.0 V,
31.6 uA the first pass reads 71.0 ohm, 0.81 fF, 0.40 fF and 0.001 fF, and the solve leaves Rbb
without a flat window), where the card's avalanche starts to give Y12 a real part (see Findings).
The miss list changes as follows:

=======  ==========================  ==========================  ==================
element  no flat window              reading not matched         unstable
=======  ==========================  ==========================  ==================
go       0 / 0                       5 / 1                       1 / 0
Cbe      0 / 0                       8 / 3                       3 / 3
Cbc      0 / 0                       9 / 2                       17 / 14
Cc       6 / 3                       9 / 4                       15 / 15
Rbb      17 / 22                     13 / 3                      12 / 14
Cce      0 / 0                       13 / 3                      12 / 7
tau_d    0 / 0                       6 / 3                       0 / 1
total    23 / 25                     63 / 19                     60 / 54
=======  ==========================  ==========================  ==================

Bias search
~~~~~~~~~~~

Vce is held and Vbe is found in the control block by secant steps on ln Ic. The first step uses
the device's own gm (``@q.xdut.x1.qnpn13g2[gm]``), later steps the slope over the last two
iterates, each step at most 0.1 V and Vbe at most 1.3 V. The search stops at 0.1% or after 12
steps. A point that is not reached is written with its last Ic and the session goes on; it gets no
default value. At (0.4 V, 3 mA) the search reaches 2.9986 mA in 6 steps, and 5 mA there stops at
4.13 mA and is recorded unreachable (tests/test_benches.py).

Self-heating
~~~~~~~~~~~~

The bias search runs with the kit's self-heating, and gives the junction's rise from the thermal
node. No Fig. 1 element can follow the thermal pole, so the extraction reads the frozen device:
``npn13G2_5t`` with its thermal terminal held by a source at that rise, in a circuit of its own. It
is the self-heated device at its own operating point, and its Ic must equal the bias search's to
1e-9, or the point fails with the two currents as its reason. That holds only with tight
tolerances (``reltol=1e-9``, ``vntol=1e-12``, ``abstol=1e-15`` in both circuits) and with the rise
handed over as the operating point's own vector. ngspice's ``$&`` writes six digits, and a rise
rounded to six digits moved Ic by 1.3e-7 at hbt_typ, 27 C, 2.2 V, 4.22 mA (and by 3.6e-9 at
hbt_bcs, -40 C, 0.6 V, 4.22 mA). The frozen AC drives the
base, then the collector, then the holding source, and records the three ports' currents each time,
so the session has the frozen device's three-port Y with the thermal node as the third port.

ngspice 45 gets the self-heated device wrong in two ways, both measured against its own DC and
transient runs (tests/test_thermal.py, each an expected failure with its row in signoff/pending):

* Its AC stamps the device's part of the thermal node's row (dP/dVbe, dP/dVce and dP/dT) with the
  opposite sign, while rth, cth and the subcircuit's Rt are stamped right. The self-heated AC then
  closes the loop as gm/(1 + L) where the device gives gm/(1 - L). At hbt_typ, 27 C, 2.2 V, 4.22 mA
  Re Y21 at 1 kHz reads 17.13 mS, against 46.34 mS from operating points 0.1 mV either side and
  25.01 mS frozen, with a loop gain L of 0.4605. Above the pole the thermal part keeps its size and
  flips its sign, so at 5.02 GHz the AC misses the reference's \|Y22\| by 2.5% at hbt_typ, 27 C,
  1.6 V, 3 mA (``thex transient``).
* With self-heating off and ``dtemp`` set to the rise, the card is another device away from 27 C. At
  2.2 V, 4.22 mA and the heated Vbe it carries 4.3691 mA against the self-heated device's 4.2165 mA
  at hbt_bcs, 125 C (+3.6%), 4.1% less at hbt_bcs, -40 C, and the same current to the last digit at
  hbt_typ, 27 C, where ``tnom`` is the ambient. The THEX architecture (Benches) traces it to ``nf``
  and ``avc2``, which the self-heated device maps from the ambient and the dtemp device once from
  ``tnom``. The extraction read that device until this release, and the thermal residues of up to
  23% that the findings reported at 125 C and -40 C were this mismatch.

The self-heated reference is the frozen device's three-port closed in numpy (thex/thermal.py). The
thermal node's own admittance is the device's power over its rise at the bias point, which is 1/rth
with the subcircuit's Rt beside it, plus j omega cth, where cth is read from the imaginary part of
the holding source's own entry. ngspice raises cth to 1 pF whenever rth is set, so rth cth is
11.35 ns at Nx = 1 (a pole at 14 MHz), and the reference follows ngspice's transient. The device's
part of the thermal row is turned back to its right sign, and the thermal port is left open. The
loop gain is dP/dT over the node's conductance; at 1 or more the device runs away and the point
fails. On the nine models the largest is 0.597 (hbt_bcs, -40 C, 2.2 V, 4.22 mA). Closed with
ngspice's sign, the same three-port reproduces ngspice's self-heated AC to 1e-9, and closed with
the right sign it gives Re Y21 at 1 kHz within 1e-4 of the DC gm (tests/test_thermal.py).

``thex transient`` is the second simulation that checks the reference. At one bias point per
temperature it runs a transient of the self-heated device as the kit ships it, with a 0.25 mV
sinusoid on the base and then on the collector at the frozen sweep's frequency nearest 5 GHz
(5.02 GHz), reads the fundamental of both currents over ten periods after five, and compares each
\|Y\| with the reference's. A 1 mV drive already reads \|Y11\| 0.10% high at hbt_bcs, -40 C, 0.6 V,
4.22 mA. CI runs it at 5 GHz, and ``make report`` at 39.9 GHz. The check's own case, the same
transient on the frozen device against its own AC at hbt_bcs, -40 C, 0.6 V, 4.22 mA, lies within
0.0083% (tests/test_transient.py). ``thex transient`` gave, as Y11 / Y12 / Y21 / Y22 in %:

=====================================  =====================================  =====================================
bias point                             5.02 GHz                               39.9 GHz
=====================================  =====================================  =====================================
hbt_bcs, -40 C, 0.6 V, 4.22 mA         +0.0089 / +0.0025 / -0.0014 / +0.0063  +0.0032 / -0.0007 / -0.0039 / +0.0029
hbt_typ, 27 C, 1.6 V, 3 mA             +0.0019 / +0.0021 / +0.0000 / +0.0021  +0.0020 / +0.0020 / -0.0000 / +0.0020
hbt_bcs, 125 C, 2.2 V, 4.22 mA         +0.0011 / +0.0006 / +0.0001 / +0.0005  +0.0020 / +0.0019 / -0.0000 / +0.0019
=====================================  =====================================  =====================================

against a bound of 0.1%. At hbt_typ, 27 C, 1.6 V, 3 mA ngspice's self-heated AC misses the same
transient by 2.5% in Y22.

The access resistances follow the junction too. Each bias point takes Rb, Rc and RE at its own rise,
linearly between the benches' rises; a rise outside them is a miss, never an extrapolation. With
the ambient values taken off a junction 105 K above them, gmo came out 32% above VBIC's own
small-signal gm at the frozen device's operating point (hbt_typ, 27 C, 2.2 V, 4.22 mA, NF 1.27),
and with the junction's values 2.1% above it. At hbt_typ, 125 C, 2.2 V, 4.22 mA the two give 15%
and 2.4%, and at hbt_typ, -40 C, 0.6 V, 3.16 mA 12% and 0.4% (tests/test_extrinsic_rise.py). The
table's ``gm_card`` column holds VBIC's gm at every point.

Grid
~~~~

========  ==================================================================================
axis      values
========  ==================================================================================
Vce       0.4 V to 2.2 V in 0.1 V steps; refinement may add 0.45 V, 0.55 V and 0.65 V
Ic        1 uA to 3.16 mA at four points per decade, and 4.22 mA; refinement may add
          1.33 mA and 2.37 mA
========  ==================================================================================

The grid covers the planned forward region: the card's stated validity (Vce 0.4 V to 2.0 V, Ic
below 3 mA) and one step past it. Refinement looks only at grid points. For each row or column it
may add, and at each point of the other axis, it takes the elements at the interval's midpoint
twice, linearly between the two grid points around it and from a parabola through three grid
points (each element in the space the model interpolates it in), and computes the playback's
error between the two over the playback's 38 frequencies. Where that predicted interpolation error
exceeds half the 5% bound, the row or column is added and run in its own session. The candidates
left are then decided again on the refined grid, until a pass adds nothing, because a row or column
that a pass adds can show a bend that the coarser stencils step over. On hbt_typ at 27 C ``make
model`` added 0.55 V (predicted 3.0% at 1 mA) and 2.37 mA (4.0% at 2.2 V) in the first pass, and
0.45 V (8.4% at 2.37 mA) and 1.33 mA (28% at 0.4 V) in the second, which made 378 points. Decided
once on the base grid, the 1.33 mA column read 2.2% (at 0.6 V), and the 0.4 V edge from 1 mA to
1.78 mA then missed Y22 by 5.1% at (0.401 V, 1.603 mA). ``refinement`` in the model's metadata lists
every candidate of every pass with its prediction, and the sessions that each pass ran.

Saturation is not the forward region. A point is saturated when its forced gain Ic/Ib is positive
and below 10, a rule fixed before any run; a reversed base current is not saturation. A cell with a
saturated corner is beyond the boundary, is neither planned nor counted, and its held-out point is
not played. The boundary is reported in the metadata (``saturation``); on hbt_typ at 27 C no point
is saturated (the least forced gain is 34, at 0.4 V, 4.22 mA). A point that the bias search does
not reach is recorded with its last Ic (``unreachable``); on this corner every point is reached.

Held-out bias points lie inside every cell of the grid: its centre (Vce midway, Ic at the geometric
mean) and four more points (Playback), with one point inside the last interval of each axis. The
held-out frequencies are the geometric midpoints of the self-heated sweep, from the last one at or
below 5 GHz to the first one at or above 40 GHz: 38 frequencies from 4.88 GHz to 41.24 GHz. The
model's metadata lists every bias point and frequency the extraction read, and the playback stops
when a held-out point or frequency is among them.

ngspice 45 steps ``ac dec`` sweeps by ``10**(1/N)`` over less than a decade, but stretches the step to
end exactly on the stop frequency over a decade or more. ``thex.grid.sweep`` follows that rule,
and the playback runs its sweep over a full decade from the first held-out frequency and keeps the
first 38 points, so that it lands on the list.

Extraction
----------

Intrinsic Z
~~~~~~~~~~~

Y comes from the two excitations (base, then collector). The parasitics come off in the paper's
order: Cbep and Cbcp off Y at the outer terminals, Rb and Rc off Z as series elements, the
substrate branch off Y as a shunt from the collector inside Rc to the outer emitter (its measured
admittance at the point's Vcs, at every frequency), and RE off Z last. On the kit at 1.2 V, 1 mA
the Y with the measured overlaps taken off equals that of a card copy with ``cbeo = cbco = 0`` to
1.7e-10 S at every frequency up to 200 GHz (tests/test_cold_bench.py builds that copy in a
temporary folder). Rbe and gmo come from DC (section 3.2): NE and NF are fitted by least squares
on ln Ib and ln Ic against the intrinsic Vbe (Vbe - Ib Rb - Ie RE) over 5 mV either side of the bias
point, with VT at the junction temperature, and ``Rbe = NE VT / Ib``, ``gmo = Ic / (NF VT)``. Local NF
rises from 1.03 at 10 uA to 1.39 at 1.78 mA as high injection sets in.

The Fig. 1 circuit
~~~~~~~~~~~~~~~~~~

The text of the paper lost its equation layout, so the circuit behind the appendix was rebuilt
from expressions (14) to (20). They hold exactly (to rounding, checked numerically) for this
placement, which the subcircuit writer uses:

=========  ========================================================
element    between
=========  ========================================================
Rb         outer base terminal b and node b1
Rbb        b1 and the inner base bi
Cbc        b1 and the intrinsic collector ci
Cc         bi and ci
Rbe, Cbe   bi and the intrinsic emitter ei
gm         ci to ei, gmo exp(-j omega tau_d) times v(bi, ei)
go, Cce    ci and ei
Rc, RE     c to ci, e to ei
Rbc        bi and ci (our extension, written as ``Gbc``, gbc = 1/Rbc)
gav        ci into bi, gav times v(bi, ei) (our extension)
=========  ========================================================

with ``C = Cbc Cc / (Cbc + Cc)`` in (14) to (20). Note that Cc, not Cbc, sits at the inner base; with
the two exchanged the appendix's denominator is off by 2e-5 at 3 GHz on the Table 3 set.

With ``Zbe = Rbe/(1 + j omega Rbe Cbe)`` and ``Yce = go + j omega Cce``, the appendix gives

* ``Z22 - Z12 = 1/D`` with ``D = j omega [1 + Zbe (gm + Yce)] (Cbc + Cc)(1 + j omega Rbb C) + Yce (1 + j omega Rbb Cbc)``,
* ``1/(Z12 - Z21) = D/(gm Zbe)``,
* ``(Z11 - Z12)/(Z22 - Z12) = j omega Rbb Cc [1 + Zbe (gm + Yce)] + Yce (Rbb + Zbe)``,

and from these the expressions we read:

===  ==============================================================  ===================================
no.  expression                                                      read as
===  ==============================================================  ===================================
(1)  ``Re[1/(Z12 - Z21)]``                                           P1, intercept against omega squared
(2)  ``Im[1/(Z12 - Z21)] / omega``                                   P2, constant
(3)  ``omega^2 Re[Z22 - Z12]``                                       P3, slope against omega squared
(4)  ``Re[Z11 - Z12]``                                               P4, constant
(7)  ``Re[(Z11 (Z22 - Z12) + Z12 (Z12 - Z21))/(Z22 - Z12)]``         Rbb, constant at high frequency
(8)  ``Im[(Y22 + Y12) - j omega Rbb Cc (Y21 + Y11)] / omega``        Cce, constant
(9)  ``-arg[(1 + j omega Rbe Cbe)(Z12 - Z21)/(Z22 - Z12)] / omega``  tau_d, constant
===  ==============================================================  ===================================

(8) and (9) are exact on the Fig. 1 circuit at every frequency: the inner node gives
``Y22 + Y12 = Yce + j omega Cc Rbb (Y21 + Y11)``, and ``(Z12 - Z21)/(Z22 - Z12) = gm Zbe``. At low
frequency ``D`` tends to go, so (1) tends to ``P1 = go/(gmo Rbe)`` exactly. In the range where
``omega D1`` dominates go, (2) is ``Cbc + Cc`` plus terms in ``1/(gmo Rbe)``, (3) has slope
``Re Cbe / (Cbc + Cc)`` with ``Re = Rbe/(1 + gmo Rbe)``, and (4) is ``Rbb Cc/(Cbc + Cc)`` plus
``(Cce + go tau_d)/(gmo (Cbc + Cc))``.

The printed closed forms (10) to (13), as they fit the paper's tables, are

* (10) ``go = gmo Rbe P1``
* (11) ``Cbe = P2 P3 / Re``
* (12) ``Cbc = P2 - (Cc + 2 go Re Cbe)``
* (13) ``Cc = (P2 P4/Rbb - go Re Cbe) / (1 + go Re Cbe/(P2 - 2 go Re Cbe))``

``thex.closed_forms.paper_elements`` applies them to the P values, Rbb, gmo and Rbe printed in
Tables 1, 2 and 3 (tests/fixtures/dousset_tables.csv), and each printed element is compared with
the spread that the rounding of every printed input and of the output allows. Eight of the twelve
columns agree. The other four are listed misses in signoff/pending: Table 1 at 4 V and 5 V and
Table 2 at 3.0 V (Cbc or Cc 4 to 7 rounding bounds away), and Table 3 at 3 V, whose printed go is
0.129 mS where gmo Rbe P1 gives 0.1177 mS. No single form of (13) fits all twelve columns; the
form above fits Table 3 to 0.1%.

Avalanche elements
~~~~~~~~~~~~~~~~~~

From about 1.1 V the card's weak avalanche (``avc1``, ``avc2``) gives Y12 a real part, and above
about 1.8 V the base current reverses at low current. Fig. 1 cannot carry either, so we extend it by
two elements, which are ours and not the paper's: a conductance gbc = 1/Rbc from the inner base to
the intrinsic collector, and a transconductance gav from the intrinsic collector into the inner
base, controlled by v(bi, ei) (the avalanche current follows Ic, so it follows Vbe). The inner base
then sees ``gbe' = 1/Rbe - gav`` and the collector ``gm' = gmo + gav``, while Rbe and gmo stay the
DC values ``NE VT / Ib`` and ``Ic / (NF VT)``. The appendix expressions keep their form with
``j omega Cc`` replaced by ``gbc + j omega Cc``, 1/Rbe by gbe' and gm by gm'. tests/test_model.py
compares the written subcircuit in ngspice with that closed form, tests/test_closed_forms.py checks
(8), (9) and (10) below on it, and runs circuits with both elements (one with 1/Rbe negative)
through ngspice and the whole chain.

At the low-frequency end of the isothermal sweep the circuit is resistive. With g = 1/Rbb and
``S = g + gbe' + gbc``, ``Y11 = g (gbe' + gbc)/S``, ``Y12 = -g gbc/S`` and
``Y21 = (gm' - gbc) g/S``, so ``g/S = 1 - Y11 Rbb`` and

* ``gbc = -Re Y12 / (1 - Re Y11 Rbb)``,
* ``gbe' = Re Y11 / (1 - Re Y11 Rbb) - gbc`` and ``gav = 1/Rbe - gbe'``,
* ``gm'_Y21 = Re Y21 / (1 - Re Y11 Rbb) + gbc``, whose ratio to ``gmo + gav`` less one is kept in
  the table (``gm_check``) as the check on the DC gmo.

The real parts are read as intercepts of straight lines against omega squared over 1 kHz to
10 kHz, with Rbb from the first pass and again from each solve. gav is read from Y11 on purpose: at
2.2 V, 3.16 mA it comes out at -2.5e-4 S, while Re Y21 alone would give it the other sign and a
negative gbe' where Re Y11 is positive (design review case 16, tests/test_avalanche.py).

Of the readings, (8), (9) and (10) change:

* (8) ``Cce = Im[(Y22 + Y12) - (gbc + j omega Cc) Rbb (Y21 + Y11)] / omega``, exact at every frequency
  because ``Y22 + Y12 = Yce + (gbc + j omega Cc) Rbb (Y21 + Y11)``;
* (9) ``tau_d = -arg[(gbe' + j omega Cbe)(Z12 - Z21)/(Z22 - Z12) - gav] / omega``, because
  ``(Z12 - Z21)/(Z22 - Z12) = gm'/(gbe' + j omega Cbe)``;
* (10) ``go = (gm' P1 - gbc (gbe' + gm')) / (gbe' + gbc)``, the low-frequency limit of (1), which
  is ``P1 = [(gbe' + gbc) go + gbc (gbe' + gm')] / gm'``.

The solve and the widening use the extended circuit with gbc and gav as read. Where the base
current reverses, the DC Rbe is negative and so is gbe'; both are written as they are and played
back, and they are findings, not misses. Where avalanche is strong, P1 holds gbc, and thirty times
the crossover of (1) can pass the top of the sweep; the readings of (3), (4) and (8) then start
at 20 GHz, where Rbb is read.

Derived again for this kit
~~~~~~~~~~~~~~~~~~~~~~~~~~

The printed forms drop terms that are not small here. The largest is ``(Cce + go tau_d)/(gmo (Cbc +
Cc))`` in (4), which on npn13G2 at 1 mA is about a third of P4 and at 10 uA nearly all of it. On a
known circuit run in ngspice (tests/test_closed_forms.py) the printed forms return

=========  =========================  ==========================
element    Table 3 set (26.8 mA)      SG13G2-sized set (1 mA)
=========  =========================  ==========================
Cc         +20.9%                     +46.5%
Cbc        -2.7%                      -22.7%
Cce        -72.1%                     -100.5%
Cbe        +0.5%                      -0.05%
=========  =========================  ==========================

so we keep the expressions and the windows and replace the approximations. Starting from the
printed values, the seven elements go, Cbe, Cbc, Cc, Rbb, Cce and tau_d are solved so that the
seven expressions, read on the same windows from the Fig. 1 circuit of those elements, equal the
measured readings. The steps are Gauss-Newton with a truncated pseudo-inverse (singular values
below 1e-5 of the largest are dropped), halved where they do not lower the residual, at most 20
passes. Cc, Cbc and Cce trade almost freely against each other below 200 GHz on this device
(condition numbers of 1e3 to 1e5), and the truncation keeps the steps off that direction.

Each reading is a weighted sum over its window of the expression on the circuit less the
expression on the measured Z (the weights give the mean, or the intercept or slope of the line
against omega squared), so its derivatives by the seven elements are exact: dZ = -Z dY Z, and each
expression's change is the sum of its partial derivatives by the Z entries times dZ, which is
taken as one adjoint product per frequency. thex/readings.py holds the readings, their
derivatives and the Gauss-Newton loop, compiled by numba. On the kit's table the derivatives agree
with central differences to 1e-8 of each reading's largest entry (tests/test_readings.py). The
solve before this one took finite differences; since the truncation never steps along the
near-null direction, where a solve ends along it depends on the Jacobian, and the two solves do
not agree to 1e-9 (Found while building, in the design review).

The windows are then chosen again on each expression less its defect on the circuit just found,
in the element's own units; on a Fig. 1 circuit that corrected series is exactly flat at the
element. The solve and this choice repeat until the windows settle, three times at most. A
reading that the Fig. 1 circuit cannot match to 2% (its closure) gets no value, as does one whose
corrected series has no flat window.

On both known circuits run through ngspice, each with overlaps and a substrate branch around it,
the chain returns every element within 1%. A run of tests/test_closed_forms.py's circuits, with
the parasitics taken off at their known values, gave 1.3e-12 (Table 3 set) and 7.5e-10
(SG13G2-sized set) as the worst relative error. In tests/test_cold_bench.py the parasitics of the
SG13G2-sized circuit are measured instead, by the cold bench on a circuit with the same outer
elements and junction diodes: it returns the overlaps and junctions within 6.4e-8, and the chain
then returns every element within 5.1e-5 (Cc).

Windows
~~~~~~~

``thex.windows.choose`` takes, among all windows of at least 8 consecutive points, the one with
the smallest spread, and ties go to the wider window. Spreads within 1e-12 of the smallest, or
within 1e-12 of it relatively where it is above 1, tie. The scans in thex/scan.py visit every
window, compiled by numba: the constant form grows each window's mean a point at a time, the line
forms grow each window's line from centred sums, and a window is dropped as soon as its range alone
puts it out of reach. tests/test_windows.py compares them with a brute-force scan. Every point gives its own estimate of the
element (the value itself for a constant, the point less the fitted slope term for an intercept,
the point less the intercept over omega squared for a slope), and the spread is their range over
the element's value. A window is flat at 2% or less. The search ranges are: P1 up to 10 GHz; P3,
P4 and Cce above 30 times the frequency where go stops dominating D; Rbb above 20 GHz; tau_d above
1 GHz.

The card has no excess phase (``td = sw_nqs * 0.28 ps`` with ``sw_nqs = 0``), so tau_d is zero to
within a few fs and its own value cannot scale its spread. Its spread is taken over
``max(|tau_d|, Re Cbe)``, the transit time whose phase tau_d adds to.

Widening
~~~~~~~~

A flat window says nothing about the sweep just outside it, so every window that the chooser picks
is widened by half its width on each side in log frequency, clipped to the sweep, and the seven
elements are solved again from the widened readings, starting from the extracted ones. On the
40 points per decade of the frozen sweep an 8-point window gains 3 points on each side. The
movement is the signed change over the element's value (for tau_d over the transit time, as for
its spread). An element that moves by more than 5% is unstable. It keeps its value, because the
playback judges the model as a whole, but it stands on the miss list with its bias point and
movement, also where its window met the 2% flat rule, and in signoff/pending under
``thex:unstable:CORNER:BIAS:ELEMENT``. ``thex misses --pending`` prints those rows, and CI fails
when the pending list and the model disagree in either direction or in the movement. The
element table holds, for each reading, the widened window's edges (``*_wide_f_lo``,
``*_wide_f_hi``) beside the chosen one's, and for each element its movement (``*_move``). The
first pass's windows, which only start the solve, are widened too (``*_first_move``).

``make models`` and then ``thex report --out reports`` on hbt_typ at 27 C over the full grid
(reports/windows_hbt_typ_27c.md, which also maps every element's movement over the grid) gave 49
unstable elements out of 2611 (373 points with readings):

=======  ========  ================  =====================
element  unstable  worst movement    at
=======  ========  ================  =====================
go       2         +1805%            1.7 V, 1.78 uA
Cbe      5         +84%              1.7 V, 1.78 uA
Cbc      6         +39.4%            1.4 V, 1.33 mA
Cc       7         +20.6%            1.6 V, 2.37 mA
Rbb      0         +2.4%             1.4 V, 1.33 mA
Cce      29        -215%             1.6 V, 2.37 mA
tau_d    0         +0.2%             2.1 V, 3.16 uA
=======  ========  ================  =====================

Every unstable element lies at 1.4 V or above. 44 of them have a value in the table, all on windows
that met the flat rule, and the three on windows that did not (go at 1.7 V, 1.78 uA, and Cce at
1.7 V, 178 uA and at 2.2 V, 100 uA) have none. Most are Cce, whose value is a few hundredths of a fF
against Cbc + Cc of about 1.2 fF; go and Cbe move at 1.78 uA to 5.62 uA from 1.7 V, and Cbc and Cc by
5% to 39% at 1.4 V to 1.8 V and 316 uA to 3.16 mA. Below 1.3 V the largest movement of any element is
1.5% (Cc at 0.6 V, 4.22 mA). The first pass, read on the expressions as printed, moves by at most
9.1% (tau_d at 2.2 V, 3.16 uA); before the parasitics were taken off its Rbb moved by up to 10.6%.

Sensitivity study
~~~~~~~~~~~~~~~~~

The paper's Tables 4 and 5 repeat its extraction over wider, non-optimum regions. ``thex report``
does the same at 1.0 V, 1 mA: every reading is taken over its whole search range instead of its
chosen window, the seven elements are solved again, and both sets are played back in ngspice
against the self-heated reference at that point, at the 37 frequencies of the frozen sweep from
5.02 GHz to 39.9 GHz. That point and those frequencies were read by the extraction, so the errors
compare the two sets and are not playback figures. The run above gave

===========  ===============  ===============  ==============
element      optimum windows  far-off windows  change
===========  ===============  ===============  ==============
go           2.549 uS         2.586 uS         +1.5%
Cbe          9.377 fF         9.328 fF         -0.5%
Cbc          0.847 fF         0.744 fF         -12.2%
Cc           0.417 fF         0.522 fF         +25.3%
Rbb          52.93 ohm        52.25 ohm        -1.3%
Cce          0.030 fF         -0.119 fF        sign
tau_d        20.9 fs          112.2 fs         +28% of Re Cbe
worst \|Y\|  0.28% (Y22)      0.40% (Y11)
===========  ===============  ===============  ==============

As in the paper, the far-off windows hardly change the fit while they move the elements. With the
parasitics taken off and the avalanche elements in the circuit, Rbb holds to 1.3% and the split of
Cbc + Cc (1.26 fF either way) between the outer and inner base moves by about 0.1 fF; Cce is zero to
within 0.15 fF on both sets. Before the parasitics came off, the same study moved Rbb by 21% and gave
a negative Cbc and Cce on the optimum windows.

Split of Cbc and Cc
~~~~~~~~~~~~~~~~~~~

The readings fix the sum Cbc + Cc well, but its split between the outer and the inner base hardly
at all. Moving capacitance from Cc to Cbc, with Rbb and Cce following, changes the seven readings by
a few parts in 1e5, and the truncated pseudo-inverse of the solve never steps along that direction.
Where the first steps land on it decides the split, so at some grid points the solve ends on a
flipped form that fits its own readings as well as the usual one. At hbt_bcs, 125 C, (0.9 V,
177.8 uA) it ends at Cbc 1.52 fF, Cc -0.40 fF, Rbb 73 ohm and Cce 0.24 fF, beside 0.57 fF, 0.54 fF,
57 ohm and -0.02 fF at 100 uA (2.43 fF, -1.32 fF, 106 ohm and 0.75 fF when the extraction read the
dtemp device). Interpolating each element on its own then builds, between such a point and its
neighbours, circuits that no extraction produced. Halfway to 100 uA on the 0.9 V line the playback
missed Y22 by 5.68%, and at hbt_wcs, 125 C, (0.401 V, 421.7 uA), next to the flipped (0.4 V,
316.2 uA), by 6.58%, while both cells' centres played within the bound (design review case 22,
against the reference of that time).

As our extension to the method, the split is carried from the neighbours. A grid point whose
extracted Cbc or Cc is negative takes Cbc/(Cbc + Cc) as the mean over its neighbours one grid step
away in Vce and in Ic whose Cbc and Cc are both positive. With that share held, go, Cbe, Cbc + Cc,
Rbb, Cce and tau_d are solved again by Gauss-Newton steps on the seven readings over the extraction's
final windows, in the least-squares sense. The result is kept when every reading closes within 2%,
the rule by which the extraction accepts a Fig. 1 match. At the point above, the held share 0.605
gives Cbc 0.67 fF, Cc 0.44 fF, Rbb 57 ohm and Cce -0.02 fF. A point without such a neighbour, or whose readings do not close with the
split held, keeps its extracted values.

The element table holds the carried elements. The extraction's own seven stay in the columns
``cbc_extracted`` to ``tau_d_extracted``, ``split_carried`` and ``split_held`` mark the carried
points, and the model's metadata (``split``) lists every carried point with its worst closure and
every kept point with its reason. Every cell is played at all four quarter points, so the cells
around a carried point are played on every side (Playback). ``make models`` gave:

============  ==============  =======  ====  ===================
model         negative split  carried  kept  worst closure, in %
============  ==============  =======  ====  ===================
hbt_typ -40   3               3        0     0.023
hbt_typ 27    6               6        0     0.94
hbt_typ 125   13              11       2     1.1
hbt_bcs -40   9               7        2     1.4
hbt_bcs 27    8               5        3     0.0095
hbt_bcs 125   19              11       8     0.026
hbt_wcs -40   6               5        1     0.001
hbt_wcs 27    7               7        0     0.14
hbt_wcs 125   15              9        6     0.18
============  ==============  =======  ====  ===================

Of the 22 points kept, 17 have no positive neighbour (two 0.4 V and 0.5 V points of hbt_bcs, 125 C
at 316 uA, and fifteen points at 1 uA to 3.2 uA from 1.4 V), and 5 do not close with the split held
(7.3% to 20%, at 0.4 V and 0.5 V above 3 mA, and at 1.7 V and 1 uA). There were 105 flipped
points when the extraction read the dtemp device, and 86 now.
tests/test_split_cases.py plays the two points of case 22 from the committed readings of their
flipped corners. With the split carried they play at 0.39% and 0.58%. With the corners as extracted
the hbt_wcs point misses Y22 by 7.3%, while the hbt_bcs corner, extracted from the frozen device,
flips less and its point plays at 1.5% (5.68% before).

A split can also lie far from its neighbours with both elements positive, for example
Cbc/(Cbc + Cc) = 0.98 at hbt_wcs, 125 C, (0.4 V, 100 uA) against 0.52 to 0.79 beside it. The rule
leaves such points as they are.

Model views
-----------

``thex extract`` writes build/models/npn13g2_1/hbt_typ_27c.csv (the element table, SI units), .json
(grid, what the extraction read, held-out points and frequencies, left-out regions, extrinsic
resistances, the cold bench's fits with their ratios to the card, the miss list) and .lib (one
subcircuit per bias point). The subcircuit carries ``Gbc`` (1/Rbc, from bi to ci) and ``Ggav``
(from ci into bi, controlled by v(bi, ei)), and Cbep (b to e) and Cbcp (b to c) at the outer
terminals and the fitted substrate network from the collector inside Rc to the outer emitter
(``Csj``, ``Rss``, then ``Rsp`` parallel to ``Csp``), so the playback compares like with like.
Because that network ends on the emitter, a subcircuit stands for the device only where the
substrate is at the emitter's AC potential, as in the playback's common-emitter two-port. In a
common-base or common-collector stage it misses the device. An overlap that the cold bench could
not resolve is zero and is left out of the subcircuit. gm reads v(bi, ei) through a
matched ideal delay line of tau_d; a negative tau_d cannot be a line, and is written to first order
as ``gmo (1 - j omega tau_d)`` with a derivative branch, and says so in the subcircuit.
``thex model --at VCE IC`` interpolates bilinearly in (ln Ic, Vce), on the logarithm of gmo, go,
1/Rbe, Cbe, gbc and gav where all four corners are positive and linearly otherwise; the overlaps and the
access resistances are the same at every point and are kept as they are. A query outside the grid,
in a cell with a corner that has no value, or in a left-out region is an error.

The subcircuits hold from 4.88 GHz to 41.24 GHz, the band that the playback judges. Below 4.88 GHz
they miss the self-heated device by more than 5%, most in Y22 at high current, because its
self-heating still moves \|Y22\| there (8% to 24% at 1 GHz, design review case 2).

Before the views are written, ``thex extract`` plays the subcircuit of every complete row at its
own bias point, as the playback plays a held-out point (Playback), with its runs in
build/runs/npn13g2_1_CORNER_own_points. A subcircuit that misses the self-heated reference by more
than 5% in a class there, or that cannot be played, is left out of the .lib and of the
``hpi_*.s2p`` views. The library's header names it with its four errors, and it stands in
signoff/pending as ``thex:own_point:NAME`` until it passes. The ``make models`` run of commit
4635e9c left out 4, 2 and 9 subcircuits at hbt_typ 27 C, -40 C and 125 C, 7, 5 and 14 at hbt_bcs,
and 4, 2 and 10 at hbt_wcs. At hbt_typ 27 C they are (2.1 V, 3.16 uA), where the extraction has
Rbb = -8.48 kohm and Rbe = -835 kohm and the subcircuit misses Y22 by 2534%, (2.1 V, 5.62 uA) and
(2.2 V, 5.62 uA), where Y11 misses by 16.7% and 16.9%, and (0.4 V, 2.37 mA), where Y21 misses by
7.94%. Each of the 57 lies only in cells that models/left_out.csv leaves out.

Beside the table, ``thex extract`` writes Touchstone v1 files (S at 50 ohm, GHz, MA) into
build/models/npn13g2_1/hbt_typ_27c_s2p/: ``vbic_*.s2p``, the self-heated reference at every reached
grid point over the frozen sweep from 1 GHz to 200 GHz, and ``hpi_*.s2p``, the hybrid-pi of the
table at the same frequencies, at every grid point whose subcircuit the library holds (346 of 378 on
the typical run).
The hybrid-pi's S is computed in closed form. tests/test_views.py compares it with an ngspice run
of the written subcircuit, and the VBIC file's S21 and S12 with the textbook conversion from Y.
``thex report`` draws each expression (1) to (4) and (7) to (9) against frequency, as measured and
less its defect, with the chosen and widened windows shaded, and S11, S22 on a Smith chart with
S21, S12 on a polar plot, device against model. The PNG files go to
build/plots/npn13g2_1/hbt_typ_27c/, for 1.0 V, 1 mA and for every point given with ``--at``.

Playback
--------

The playback runs under signoff as the ``playback`` bench of signoff/hybrid_pi.toml. At every
held-out point it biases the VBIC device from ``$SIGNOFF_NETLIST`` with the self-heating the kit
ships, by the same bias search and tolerances as the session, and runs the frozen device at that
point's rise with its three drives at the held-out frequencies. The self-heated reference closed
from them (Self-heating) is compared with the interpolated hybrid-pi, run in a second deck:

``error = | |Y_hybrid| - |Y_ref| | / max(|Y_ref|, A/0.05)``

with A = 1e-9 S in every class. The hybrid deck against the closed form agrees to 4e-13
(tests/test_playback.py), so A only covers numerical noise; it is 0.0007% to 0.002% of the
smallest \|Y\| of each class at the lowest-current grid points. The same deck records ngspice's own
self-heated AC at every point, and the playback prints the four errors against it as well
(``y11_ngspice_ac_error_pct`` and so on, stretch rows of signoff/hybrid_pi.toml that gate nothing).
A point whose frozen Ic misses the bias search's by more than 1e-9, or whose loop gain reaches 1,
fails the playback with that reason.

The held-out points lie inside every cell of the final grid. Each cell holds its centre and the four
points halfway from the centre to its corners, a quarter or three quarters of the way across the
cell in Vce and in ln Ic. One quarter point per cell, taken in turn, missed a cell whose error grows
towards one corner (design review case 26), and the four points also play the cells around a
carried split on every side (Split of Cbc and Cc). One more point lies in the last interval of the
Ic axis; the last interval of the Vce axis already holds quarter points. The hbt_typ, 125 C model
also plays (2.075 V, 2.2 mA) and (2.09 V, 2.0 mA) by name, the two points of case 26, and the
hbt_typ 27 C, hbt_wcs -40 C and hbt_wcs 27 C models play (0.401 V, 1.603 mA), 1 mV inside the 0.4 V
edge of the planned region, where no quarter point comes nearer than a quarter of a cell. Before it runs,
the playback checks that no point lies on a grid line or among the points that the extraction read,
and that the list is exactly the rule's for the model's grid and named points. A model built under
an earlier rule fails with a request to extract it again.

A held-out point in a committed left-out region (models/left_out.csv) is played and reported but
does not enter the figures. A held-out point outside every left-out region that the model cannot
serve is played with no model at all (\|Y\| = 0), so a broken extraction fails the error rows with a
value.

The playback also plays every subcircuit of the model's library at its own grid point, from the
library's own text, with the same reference, frequencies, error and bound. It prints
``own_point_subcircuits`` and ``own_point_misses`` and writes own_points.csv beside playback.csv,
and the row ``own_point_misses`` of signoff/hybrid_pi.toml allows none. The ``hpi_*.s2p`` views must
stand for exactly the library's subcircuits, or the playback fails.

At hbt_typ, 27 C, ``make models``, a survey of each corner (``python -m thex.playback npn13g2_1
--corner SECTION --temp T --survey --write-left-out``, which left 38 of the grid's 340 cells out of
this model), ``make models`` again and ``signoff run signoff/hybrid_pi.toml`` printed:

=================================  =============  ======================  ====================
figure                             value          bound                   against ngspice's AC
=================================  =============  ======================  ====================
playback.y11_error_pct             1.60           at most 5               1.60
playback.y12_error_pct             2.15           at most 5               2.20
playback.y21_error_pct             0.52           at most 5               0.52
playback.y22_error_pct             3.64           at most 5               2.79
playback.holdout_points            1512           at least 30
playback.holdout_frequencies       38             at least 30
band (GHz)                         4.88 to 41.24
playback.coverage_pct              88.9           at least 100 (pending)
=================================  =============  ======================  ====================

The left-out cells are quasi-saturation at 0.4 V to 0.8 V above 1.78 mA (Y22 by up to 14.3% at
0.425 V, 2.05 mA and Y11 by up to 16.9% at 0.4125 V, 2.21 mA, and no DC Rbe and gmo where the bias
point's intrinsic Vbe lies beyond what the Vbc = 0 Gummel sweep reaches), the lowest currents (1 uA
to 5.6 uA) from 1.5 V, where the readings do not close on the Fig. 1 circuit, cells at 1.6 V to 1.8 V
and 2.1 V to 2.2 V (56 uA to 316 uA) where Cce has no flat window, and cells at 5.6 uA to 10 uA from
2.0 V where the base current has reversed and Y11 misses (up to 13.1% at 2.175 V, 6.5 uA): Re Y11
passes through zero there, and a small error in gbe' is a large share of \|Y11\|.

The three planted extraction faults (tests/faults/) are each caught by the playback rows:
Z12 and Z21 exchanged fails y21_error (100%), Cbe written in pF as fF fails y11_error (66.9%), and
NE used for NF fails y21_error (100%, at cells that lose an element under the fault and are then
played with no model); the named point (0.95 V, 1.54 mA), the centre of the refined cell 0.9 V to
1.0 V, 1.33 mA to 1.78 mA, where the fault is predicted to move \|Y21\| by 12.9%, plays back at
12.4% (the CI run of commit 1915d3a).

The VBIC side of a playback can be read from a stored result instead of being simulated again.
The key is a sha256 over the rendered VBIC deck and the frozen circuit that its control block
sources, the text of every file that they, the header and the netlist reach through ``.include``
and ``.lib`` (the whole file and the section name for ``.lib FILE SECTION``, relative paths taken
from the including file's folder), the run folder's ``.spiceinit``, the OSDI files it loads, the
``ngspice -v`` version line and the binary's bytes, the section and temperature, and the store's
format number. Each path in these files is replaced by the digest of the file it names, so the
per-run folders of signoff leave the key as it is while any change of content gives a new one.
A playback keys some forty decks that reach the same kit files, so each file's digest is kept for
the process with the size and time of change of every file it reaches, and worked out again when
one of them changes. The header also carries the corner and temperature (``.lib cornerHBT.lib hbt_typ``, ``.temp 27``)
and the deck carries the points and the sweep. Each entry is one uncompressed tar archive,
playback_store/KEY.tar under the build folder that the playback uses (build/ of the project under
signoff). It contains exactly ngspice's ``op_K`` and ``ac_K`` files and the deck's log as members,
with a member ``manifest.json`` that names the key, the format and the checksum of every other
member. ``op_K`` holds the bias search's operating point and the frozen device's, and ``ac_K`` the
five sweeps of a reached point side by side (ngspice's self-heated AC with the base and then the
collector driven, and the frozen device's three drives), each column named by its plot, so that
the reader checks that every sweep comes from a plot of its own. The deck wrote seven files a point
at first, and one of its decks of 214 points took 4.1 s where it takes 3.2 s with two. An entry is
written only after a fresh run has parsed cleanly, into a file beside it that is then renamed. On a
match the members are parsed from memory by the same reader as a fresh run's files, with the same
checks, and only the log is written to the run folder. Messages name a member as
``KEY.tar/vbic_c_2``. An archive that cannot be read, a manifest that does not match, a member that
is missing, unlisted, repeated, fails its checksum or does not parse, or a log with an error line
discards the entry, and ngspice runs afresh. A file of the key that cannot be read fails the
playback. ``--no-store`` leaves the store alone.

ngspice 45 drops the values of a control-block list on a line of more than about 10,000 characters
(a list of 1000 currents came back empty, 700 were read), and the held-out points of one model now
number up to 1700. The VBIC side therefore runs in decks of whole Vce rows of at most 240 points,
one after another, each with its own store entry and log (``playback_vbic_K.sp``), and prints one
line per deck, ``VBIC reference, deck K: simulated`` or ``read from the store, key`` with the key's
first 12 hex digits.

Each hybrid-pi deck writes one table per excited port (``hybrid_K_b``, ``hybrid_K_c``) with the base
and collector current of each of its points, and the reader checks the header by name against the
deck's point order, so a missing, extra, reordered or garbled column fails the playback and names
the column. ngspice 45 wrote such a table from a ``wrdata`` line of 3000 points (63,790 characters),
but the time of ``wrdata`` grows with the square of a deck's points: the 601 served points of
hbt_typ at 27 C took 6.2 s in one deck and 1.5 s in decks of 50, which the playback runs one after
another. One deck of all 1366 served points of hbt_typ at 27 C, writing a binary raw file instead,
took 11 s. The hybrid-pi decks go into the same store under their own keys: a deck holds every
element of its subcircuits, so a changed model gives a new key, and a planted fault that leaves a
model as it was reads that model's decks back. With the frozen device's three drives and ngspice's
own AC at every point, the playback of hbt_typ at 27 C (1512 held-out points and 21 floor points in
seven VBIC decks) took 23 s on one core with nothing stored (``thex playback --no-store`` under
``taskset -c 7`` at commit 1915d3a).

The nine models
~~~~~~~~~~~~~~~

``make models``, a survey of each corner (``python -m thex.playback npn13g2_1 --corner SECTION --temp
T --survey --write-left-out``), ``python -m thex.corners --write-left-out``, ``make models`` again and
``signoff run signoff/hybrid_pi.toml`` gave, in % (worst over the held-out points of each model,
against the self-heated reference):

============  ========  =====  =====  =====  =====  ========  ==========================================
model         coverage  Y11    Y12    Y21    Y22    held out  left out, worst playback of those played
============  ========  =====  =====  =====  =====  ========  ==========================================
hbt_typ -40   95.6      1.32   1.45   0.41   2.82   1681      21, 37% at 0.5-0.55 V, 2.37-3.16 mA
hbt_typ 27    88.9      1.60   2.15   0.52   3.64   1512      38, 16.9% at 0.4-0.45 V, 1.78-2.37 mA
hbt_typ 125   79.6      3.38   2.98   0.98   4.09   1468      64, 11.9% at 1.6-1.7 V, 5.62-10 uA
hbt_bcs -40   96.0      1.25   1.18   0.42   3.64   1686      20, 150% at 0.5-0.55 V, 3.16-4.22 mA
hbt_bcs 27    90.0      2.54   2.51   0.42   4.90   1616      34, 49.7% at 0.5-0.55 V, 3.16-4.22 mA
hbt_bcs 125   78.7      1.71   2.93   0.51   3.94   1236      59, 14.2% at 1.7-1.8 V, 5.62-10 uA
hbt_wcs -40   91.2      2.85   3.20   0.49   4.30   1352      36, 10.2% at 0.8-0.9 V, 3.16-4.22 mA
hbt_wcs 27    85.2      1.76   1.99   0.90   2.72   1506      56, 18.8% at 2.1-2.2 V, 5.62-10 uA
hbt_wcs 125   75.8      2.87   3.47   1.87   3.50   1161      74, 13.9% at 1.9-2.0 V, 10-17.8 uA
============  ========  =====  =====  =====  =====  ========  ==========================================

The same playback against ngspice's self-heated AC gives, in the same order, Y22 of 2.38, 2.79, 4.38,
2.83, 3.11, 4.04, 3.33, 1.69 and 2.63%, and Y11, Y12 and Y21 within 0.06 points of the gate's. The
models of the release before, which read the dtemp device, played against the self-heated reference
miss Y22 by 5.57% (hbt_typ, 125 C), 5.14% (hbt_bcs, -40 C), 5.70% (hbt_bcs, 125 C) and 5.22%
(hbt_wcs, 27 C), where ngspice's AC had passed them at 4.58%, 4.71%, 4.50% and 4.62%.

models/left_out.csv holds 402 cells. Of them, 346 have no model (a corner without a flat window or a closed
reading) and 56 miss, in quasi-saturation above 1.3 mA at 0.4 V to 0.9 V (Y22, Y12 or Y11 by 5.3% to
150%) and in cells from 1.6 V at 3.2 uA to 17.8 uA where the base current has reversed (Y11 by 5.2% to
14.9%). The cell of case 26 (hbt_typ, 125 C, 2.0 V to 2.1 V, 1.78 mA to 2.37 mA) is served: its
named points play at 0.68% and 0.70% in Y22 and 0.84% and 0.83% in Y12, where the earlier reference
read 5.82% and 5.68%. No card-order row stands: the three cells that the corner order had left out of hbt_wcs at -40 C
and 27 C (2.1 V to 2.2 V, 3.2 uA to 17.8 uA) are now left out by the survey, for Y11 misses of 8.5%
to 9.6% where the base current has reversed.

Most left-out cells have no model at all (a corner of the cell has an element without a flat
window): at 125 C mostly Cce and Cbe, from 1.6 V at low current and in quasi-saturation. Every point
is reached except (0.4 V, 4.22 mA) on hbt_wcs at every temperature and (0.45 V, 4.22 mA) on hbt_wcs
at 27 C, where the bias search stops near 3.3 mA with a forced gain of 1.7 to 1.8; those points are
saturated by the rule, so the saturation boundary cuts the planned region only there. The least
forced gain of a reached point, which says how far each model stays from the boundary, is 47, 34
and 15 on hbt_typ at -40, 27 and 125 C (0.4 V, 4.22 mA), 221, 189 and 127 on hbt_bcs (the same
point), and 50, 38 and 20 on hbt_wcs (0.5 V, 4.22 mA); each model's metadata lists its saturated
points (``saturation``).

Corner order
~~~~~~~~~~~~

``python -m thex.corners``, a bench of signoff/hybrid_pi.toml, reads the nine models and compares
hbt_bcs, hbt_typ and hbt_wcs at each temperature. The quantities whose order the card's sections
set must follow it: RE, Rc and Rb from the flybacks and the hot Z (``vbic_re``, ``vbic_rcx``,
``vbic_rbx``), the three junctions of the cold bench (``vbic_cje``, ``vbic_cjc``, ``vbic_cjcp``),
the forced gain where the base current is positive (``vbic_is / vbic_ibei``), and Cbe/gmo
(``vbic_tf``, with ``vbic_cje`` in the same direction), at every bias point that all three written
models serve. An inversion there is a fault of the extraction, and the project's spec row
``corner_order`` allows none; equal values contradict nothing. The first run found Cbe/gmo inverted
at two points, (2.2 V, 5.6 uA) at -40 C and (2.2 V, 10 uA) at 27 C, both where the base current has
reversed; there the hbt_wcs solve had moved Cbe from its printed 3.1 fF to 2.4 fF on a P3 window at
134 GHz to 200 GHz, below the 2.7 fF of hbt_typ. ``--write-left-out`` leaves the cells at such a point
out of the model that lies farther from the typical value scaled by the card's factor (three cells of
hbt_wcs), and thex.pending checks that each such row still inverts. Extracted from the frozen
device, those cells miss Y11 by 8.5% to 9.6% and the survey leaves them out, so no card-order row
stands now. The inversions of the intrinsic elements are findings about the kit and gate nothing:
267 at served points, Cc (196), Cbc (70) and Rbb (1), almost all the split of Cbc + Cc, over the
whole Vce range.

The same sign-off run applies the flipped-corner fault (tests/faults/wcs_125c_from_bcs.patch, which
builds the hbt_wcs model at 125 C from hbt_bcs) twice. The corner-order row counts 415 card-ordered
inversions under it, and the playback of hbt_wcs 125 C misses at served points (Y21 by 45.4% at
0.925 V, 3.92 mA; Y11 by 24.0% at 2.075 V, 20.5 uA) and plays with no model at points whose cells the
fault leaves without an element (100%). Cbe written in pF as fF fails y11_error at every corner
(60.7% to 73.3%).

Findings
--------

``thex findings`` reads the nine built models and their sessions, runs every rule below at every grid
point, and prints each finding with the device, corner, temperature, rule, element and measured
value. It writes a page per model (``--out``; the committed copies under reports/ come from ``make
findings``) and a map per model under build/findings/, one panel per rule over the planned region
with the served and the left-out cells. The finder runs no simulation of its own; the one second
simulation it needed, the DC gm of the self-heated and of the frozen device, is a part of the
session (``gm_*``).

Every element that a sign or a fall is judged on carries an absolute uncertainty, the larger of its
window's spread and its movement when the window is widened (Widening), both in the element's own
units. P3 and the Cce reading give Cbe and Cce in proportion; P1 holds gbc beside go, so its spread
is carried to go by gm'/(gbe' + gbc). A sign or a fall counts only beyond the uncertainty of the
points compared (the root sum square of two points' for a fall). Below it the point is printed as
unresolved with both numbers, stands in signoff/pending, and stays out of the regions to avoid.

=======================  ========================================================================
rule                     flagged when
=======================  ========================================================================
negative element         go, Cce or Cbe below zero by more than its uncertainty; Rbe below zero
                         where the base current has reversed
non-monotonic element    go, Cce or Cbe falls by more than 2% and by more than the combined
                         uncertainty from one Ic grid point to the next at fixed Vce
inverted corner order    an intrinsic element inverts the card's order of hbt_bcs, hbt_typ and
                         hbt_wcs (Corner order); the finding goes to the section that lies
                         farther, in log, from the typical value scaled by the card's factors
approximation limit      above 10 GHz, one of (1) to (4) as the paper approximates it differs by
                         more than 5% from its exact value on the extracted circuit
avalanche onset          gbc or gav carries more than 5% of Re Y12 over the band, or of the output
                         conductance (Re Y22 at 1 kHz)
unstable or missing      an element moves by more than 5% when its window is widened, has no
window                   flat window, or its reading is not closed by the Fig. 1 circuit
self-heating             the thermal residue of Y22 above 5% over the band, or the DC gm with
                         self-heating more than 5% from the frozen device's
unreachable bias         the bias search stops short, the point lies beyond the saturation
                         boundary, or the Gummel sweep does not reach the point's Vbe
extrinsic mismatch       the flyback RE more than 10% from the card's re at the section and
                         temperature; Rb/rbx and Rc/rcx are printed as ratios, because Rc also
                         holds part of rci
optimiser                see below
=======================  ========================================================================

The approximation limit takes the paper's right-hand sides of (1) to (4) with P1 to P4 from the
relations (10) to (13) of the extracted elements (with our gbc and gav in (10)), and C the series
value of Cbc and Cc:

* (1) ``P1 - (Cbc + Cc)(Re Cbe + Rbb C) omega^2``
* (2) ``P2 [1 - ((Re Cbe - Rbb Cbc - Rbb C) tau_d + tau_d^2) omega^2]``
* (3) ``go/((1 + gmo Rbe)^2 (Cbc + Cc) P2) + P3 omega^2 - Re Cbe Rbb C (Re Cbe - tau_d) omega^4/P2``
* (4) ``P4``

The copy of the paper loses its minus signs; we restored them from the circuit. With Cce and go set
to zero the four forms agree with the exact ones within 0.5% up to 10 GHz on the SG13G2-sized known
circuit, and the omega squared terms of (1) and (2) have the circuit's sign and size (within 1%, and
within 5% at tau_d = 0.1 ps, because the printed tau_d squared part of (2) is larger than the
circuit's); the omega^4 term of (3) is too small there to tell its sign
(tests/test_findings_approximation.py). On npn13G2 Cce is not negligible, so (1) and (4) already
miss at the first frequency above 10 GHz at most points; the finding gives, per point and
expression, the lowest frequency past 5%, and the band above it is the one to avoid.

gbc is read from Re Y12 at the sweep's bottom, so there Re Y12 is all gbc; the avalanche rule
therefore judges Re Y12 over the band (the held-out frequencies, 5 GHz to 40 GHz), where Cc and Rbb
give it a part of their own. Each share is the change of the quantity when the element is set to
zero, over its value. The thermal residue compares the self-heated reference's Y22 with the frozen
device's, at the frozen sweep's frequencies in the band. The DC gm of each device is dIc/dVbe from
two operating points 1 mV either side of the point's Vbe at fixed Vce, run in the session with its
tight tolerances; with ngspice's default reltol the thermal node stops up to 0.15 K short, and the
offset at hbt_typ, 27 C, 2.2 V, 4.22 mA reads +84.9% where it is +85.3%
(tests/test_findings_checks.py). ngspice's own self-heated AC is not used, because it closes the
thermal loop with the wrong sign (Self-heating).

Every cell of models/left_out.csv is listed under the rule that explains it: a card-order row
under the corner order, a saturated corner under unreachable bias, and otherwise the first of the
window, unreachable, negative, non-monotonic, avalanche and self-heating rules with a resolved
finding at one of the cell's corners (the corner a "no model" reason names first). A cell that none
explains is a finding of its own, "unexplained", with its playback error, and stands in
signoff/pending. ``thex findings --check-pending signoff/pending`` fails when the list and the
findings disagree in either direction.

The optimiser comparison fits all eleven elements of the circuit (Rbb, Cbc, Cc, Cbe, Rbe, gmo,
tau_d, go, Cce, gbc and gav) with lmfit's least-squares method to the intrinsic Y that the closed
form read, over the whole isothermal sweep, from one fixed start at every point (Rbb 50 ohm, Cbc and
Cc 1 fF, Cbe 10 fF, Rbe 10 kohm, gmo 10 mS, tau_d 0.3 ps, go 1 uS, Cce 1 fF, gbc and gav zero),
unbounded, at most 1000 evaluations. Both residuals are the root mean square over frequencies and
entries of \|Y_circuit - Y\| / \|Y\|. A point where the fit's residual is the lower while one of
its elements is negative, or more than a factor 2 from the closed form's, is a finding: a low
residual hiding a non-physical circuit. CI runs it at hbt_typ 27 C (``--optimiser``); ``make
report`` runs it at all nine models (``--optimiser-all``). Both residuals and both sets of elements
at every point go to build/findings/optimiser_hbt_typ_27c.csv and its siblings.

The approximation and avalanche rules need the whole circuit. At a reachable point where an element
has no value they cannot be decided; the finder counts such points as undecided, and the element
stands on the model's miss list (``thex misses``) with its reason.

On the nine models extracted from the frozen device (``make findings``, which runs ``thex findings
--counts --optimiser-all``, at commit 1915d3a) the rules give, as counts of resolved
findings (the approximation limit counts each expression at each point):

==============  ========  =========  ======  ======  =========  ======  =======  ===========  =========  ==========
model           negative  monotonic  corner  approx  avalanche  window  heating  unreachable  optimiser  unresolved
==============  ========  =========  ======  ======  =========  ======  =======  ===========  =========  ==========
hbt_typ -40 C   297       229        0       845     186        73      206      5            379        13
hbt_typ 27 C    267       231        0       795     185        121     187      5            350        3
hbt_typ 125 C   280       218        0       783     187        202     183      4            348        9
hbt_bcs -40 C   361       228        50      970     193        60      208      2            388        4
hbt_bcs 27 C    334       231        54      920     198        103     201      2            378        7
hbt_bcs 125 C   287       174        36      735     194        175     168      1            304        14
hbt_wcs -40 C   227       196        45      704     173        80      177      5            319        1
hbt_wcs 27 C    257       230        45      751     174        150     188      9            357        2
hbt_wcs 125 C   234       190        37      635     168        204     159      5            291        5
==============  ========  =========  ======  ======  =========  ======  =======  ===========  =========  ==========

No model has an extrinsic mismatch (RE lies 0.21% to 1.92% above the card's re, the flyback's own
offset; Rb/rbx is 0.85 to 0.96 and Rc/rcx 1.013 to 1.018) and no left-out cell is unexplained. Most
negative findings are Cce of a few aF at low current and in quasi-saturation, and Rbe where the
base current has reversed. The self-heating findings are all the DC gm, at 159 to 208 points per
model and worst at 2.2 V, 4.22 mA (+56% to +148%), where the thermal feedback raises dIc/dVbe by
that much. The thermal residue of Y22 passes 5% nowhere: its largest over the band is 2.82%
(hbt_bcs, -40 C, 1.9 V, 4.22 mA, 5.02 GHz) and 1.90% at hbt_typ, 27 C. Against the dtemp device the
residue had passed 5% at 79 points in six models, up to 23% (Self-heating). At hbt_typ 27 C the
optimiser's residual is lower than the closed form's at 350 of the 378 points, and at every one of
them a fitted element is negative and at 349 one lies more than a factor 2 from the closed form's:
the circuit sees Rbe and gav almost only as 1/Rbe - gav, and the fit trades them. ``thex findings
--counts`` over the nine models took 68 s on one core (``taskset -c 1``, commit 5bcad41), pages and
maps included; with the optimiser at all nine models (``make findings``) it took 252 s and 286 s in
two runs on one core.

These results of the earlier runs belong here as well:

* From about 1.1 V the card's weak avalanche (``avc1``, ``avc2``) gives Y12 a real part, which
  Fig. 1 cannot carry (with Fig. 1 alone Y22 missed by up to 590% at 1.55 V). The avalanche elements
  carry it: gbc rises to 4e-5 S and gav to -2.5e-4 S at 2.2 V, 3.16 mA, and Re Y21 agrees with
  gmo + gav to 0.03% at the median point and within 5% everywhere except five quasi-saturation
  points at 0.4 V to 0.7 V from 2.37 mA (up to 40% at 0.6 V, 4.22 mA).
* The base current reverses at 84 of the 378 points, from 1.6 V and up to 2.37 mA at 2.2 V. Rbe
  and gbe' are negative there, written as they are and played back.
* Quasi-saturation (0.4 V to 0.8 V above 1.78 mA) is not saturation by the rule (the least forced
  gain is 34), but the Vbc = 0 Gummel sweep does not represent it and the elements curve faster
  than refinement predicts, so those cells are left out.
* Cc, Cbc and Cce are hardly separable below 200 GHz on npn13G2, and Cce is a few hundredths of a
  fF: it is the element that most often moves when its window is widened (29 points from 1.4 V).
* The card's substrate branch is not a plain shunt at the collector. Its ``rbp`` node is shared with
  the extrinsic base-collector junction ``cjep``, so the branch also couples the collector to the
  base. Against a card copy without the substrate junction (``cjcp = 0``) at 1.2 V, 1 mA, the
  measured branch accounts for the change of Y22 to within 3% of its admittance from 1 to 200 GHz,
  while a part in Y12 and Y21 of 1.2% of the branch's admittance at 100 GHz and 2.3% at 200 GHz
  stays, which no shunt at the collector can take off (tests/test_cold_bench.py).

Arithmetic
----------

numpy chooses its SIMD kernels and OpenBLAS its BLAS kernels by the CPU they find, and the
extraction's ill-conditioned points follow the kernels. On an AVX-512 host, two extractions of
hbt_typ at -40 C, one as the host chose and one with AVX-512 turned off, differed in 11,758 of
54,629 table entries, and ``python -m thex.pending`` found 78 rows of signoff/pending false. We
therefore pin the arithmetic in one place, ``thex/arithmetic.py``, which runs when the package is
imported and before any module of it loads numpy:

============================  ===========================================  ==============================
what chooses by the CPU       setting                                      variable
============================  ===========================================  ==============================
numpy's dispatch              the X86_V3 targets (AVX2, FMA) and no other  ``NPY_ENABLE_CPU_FEATURES``
OpenBLAS (numpy's, scipy's)   the Haswell kernels on one thread            ``OPENBLAS_CORETYPE``,
                                                                           ``OPENBLAS_NUM_THREADS``
numba                         generic x86-64, no SVML                      ``NUMBA_CPU_NAME``,
                                                                           ``NUMBA_DISABLE_INTEL_SVML``
============================  ===========================================  ==============================

The module overrides whatever the caller's environment held (``NPY_DISABLE_CPU_FEATURES`` and
``NUMBA_CPU_FEATURES`` are removed). Once numpy has loaded it reads back numpy's enabled dispatch
targets and the core name and thread count of every loaded OpenBLAS, and fails with a plain message
when they are not the setting's. A process that imported numpy before thex fails the same way, and
so does a host without AVX2 and FMA, where numpy refuses the setting. The versions of numpy, scipy,
numba and the rest are fixed in ``constraints.txt``, because the names and the contents of the
dispatch targets change between releases. Every model's metadata records the setting it was built
with.

We chose x86-64-v3 because the hosts that CI lands on have it, with or without AVX-512, and
because it is the arithmetic that made the committed lists. On a host without AVX-512 (an AMD EPYC
with AVX2, where the pin was first built) numpy enables X86_V3 and OpenBLAS picks Haswell by itself,
and the nine tables built there with and without the pin were byte-identical. The tables of the
frozen device were built under the pin on an Intel Xeon with AVX-512, where the committed case gives
the same bits with numpy's AVX-512 targets turned off (tests/test_arithmetic.py). A host below x86-64-v3
fails at import rather than computing other numbers. glibc's ``libm``, which Python, numpy's scalar
loops and numba call, also chooses forms of its scalar functions by the CPU, among SSE2, AVX, FMA
and FMA4 forms, so every x86-64-v3 host takes the FMA form whether or not it has AVX-512. The
baseline setting, x86-64-v2, would run on older hosts as well, but it would have renewed 109 rows
of signoff/pending for no gain on the hosts that CI uses.

Numerically undetermined points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pin makes the arithmetic the same everywhere. It does not make a point whose elements follow
the arithmetic any better determined. To find such points we extract the nine models a second time
with the study setting ``THEX_ARITHMETIC=x86-64-v2`` (numpy's baseline kernels, OpenBLAS's Nehalem
kernels) and compare the tables (``make undetermined``). The machine of this work has no AVX-512, so
the pair here is x86-64-v3 against x86-64-v2, not AVX-512 against AVX2. An element is undetermined
at a point where it moves by more than 1e-6 of its value between the two, or has a value in one
build only. The table holds the carried split where one was carried (Split of Cbc and Cc) and the
extracted elements beside it, and both are compared. reports/undetermined.md lists all 139 such
points with every element and both values.
Of them, 110 lie at 1 uA to 10 uA and 1.1 V or more, where the card's weak avalanche acts and the
base current is a few nA or has reversed. The other 29 lie in quasi-saturation (0.4 V to 0.9 V
above 1.3 mA), at 1.1 V to 2.0 V and 32 uA to 1 mA (mostly Cce alone), and at a few points from
1.3 mA at 1.3 V to 2.0 V. The worst element of each model:

==============  ==================  ======  =========================================================
model           entries differing   points  worst element (x86-64-v3 / x86-64-v2)
==============  ==================  ======  =========================================================
hbt_typ -40 C   19,240 of 61,380    6       2.1 V, 1 uA, Cce none / -0.456 fF
hbt_typ 27 C    15,607 of 58,590    11      1.8 V, 1.78 uA, Cbc none / 93.2 fF
hbt_typ 125 C   20,986 of 61,380    24      1.4 V, 1.78 uA, Rbb none / -315 kohm
hbt_bcs -40 C   10,576 of 61,380    4       2.2 V, 1 uA, Cc 0.211 / 0.387 fF
hbt_bcs 27 C    10,620 of 61,380    8       2.0 V, 1.78 uA, Cc -14.84 / -14.88 fF
hbt_bcs 125 C   20,493 of 53,010    30      1.6 V, 3.16 uA, go none / 13.9 nS
hbt_wcs -40 C   10,047 of 53,010    9       1.6 V, 1 uA, go 10.6 / 4.16 nS
hbt_wcs 27 C    20,391 of 61,380    12      1.7 V, 1.78 uA, go none / 2.10 uS
hbt_wcs 125 C   20,811 of 53,010    35      1.9 V, 3.16 uA, go 5.42 uS / none
==============  ==================  ======  =========================================================

With the study setting, ``python -m thex.pending`` finds 109 rows of signoff/pending false (unstable
elements gained, lost or moved by more than 0.01 points), against none with the pinned one. Whether
these points become a finding rule is left to the findings. tests/test_arithmetic.py extracts the
committed point hbt_typ, -40 C, 1.9 V, 1 uA (tests/cases/arithmetic_case.json, written by
tests/cases/make_arithmetic_case.py from the model's own run folders) and compares all 144 numbers
of its row with the committed ones as ``float.hex``, in the test's process and again in a process
with numpy's AVX-512 targets turned off. The study setting moves 50 of them, Cbe by 38% and Cce by
69%, so a change of kernels cannot pass that test unseen.

Budgets
-------

``make benchmark`` runs the extraction of hbt_typ at 27 C over the full grid (378 bias points,
refinement included, with the cold bench, the avalanche elements, the widening and the Touchstone
views) three times on one core, reruns ngspice alone on the same decks after each, and prints the
median of the three ratios of the wall times. The benchmark keeps itself and its ngspice runs on one
core. It also prints each run's own CPU time and the CPU time spent in ngspice, because the wall
time of this machine moves by 20% from run to run and the split shows where a change went. At
commit 1915d3a, on the 378 points of the refined grid, ``make benchmark`` gave a median of 1.86
(single runs 1.73 to 1.87, under ``taskset -c 6`` beside a CI run on two other cores). Four runs on
the 340 points of the grid before the second refinement pass gave medians of 1.77, 1.79, 1.91 and
1.77 (single runs from 1.47 to 2.36, the first run of each set the slowest, because it loads numba
and scipy), against 7.0 before the steps below. Before the benchmark kept to one core,
three sets gave medians of 1.82, 2.03 and 2.09.

The extraction's own time went down in these steps:

* The seven readings, their exact derivatives and the Gauss-Newton loop are compiled by numba
  (thex/readings.py), as are the window scans (thex/scan.py). The measured expressions are taken
  once per bias point, and the low-frequency intercepts of Re Y once per point as well.
* The scans visit every window, with an early exit where a window's range alone puts it out of
  reach, and the line forms keep their fits in work tables that are reused between calls.
* numpy is handed the simulator's open files, and a log is read line by line only when a pattern
  of an error occurs anywhere in it. The table's CSV is written without pandas, each Touchstone file
  is formatted in one pass, and the Touchstone folder is written whole and then renamed.
* A session's output files go into one archive (``outputs.tar``) once they have been read, so a
  session folder holds 7 files where it held about 2,100 (build/runs holds 4,741 files for the nine
  models where it held 27,605).

numba compiles the kernels once, at ``make venv``, into thex/__pycache__ (about 20 s). Each process
that extracts loads them from there (about 1 s with numba's own import), and the workers of a pool
inherit them from the process that forked them.

CI prints the start and end of each stage. On two cores (``taskset -c 0,1``, a clean clone, an
empty HOME, Debian's Python 3.11.2) four runs of the frozen device's release took, in seconds, at
commits 564fb10 (seven VBIC files a point, hybrid-pi always simulated), a4a7002 and 6cb8b29 (two
files a point, hybrid-pi decks stored, store keys kept for the process) and 68ed8b8 (the same code),
and the run at 1915d3a (the second refinement pass) took the last column:

==========================================  =======  =======  =======  =======  =======  ======
stage                                       564fb10  a4a7002  6cb8b29  68ed8b8  1915d3a  target
==========================================  =======  =======  =======  =======  =======  ======
install (virtual environment, numba build)  84       82       101      104      57
tests                                       120      116      138      145      73       240
nine models                                 156      160      173      178      96       180
transient check of the reference            4        4        4        3        3
typical corner's reports                    13       16       14       15       9
findings, with the optimiser at hbt_typ 27  138      166      161      133      95
sign-off without faults (spec)              195      196      188      177      116      180
sign-off faults (5)                         506      446      498      394      236      360
whole CI                                    1220     1199     1280     1152     686      3000
==========================================  =======  =======  =======  =======  =======  ======

The host's speed moved by about 20% between the first four runs (the tests stage, which none of the
changes touched, took 116 s to 145 s). The run at 1915d3a landed on a faster host: its tests stage
took 73 s, although it holds more tests, and every stage took 50% to 71% of its time at 68ed8b8. At
commit c46e071, before the frozen device, the same stages took 60, 54, 75, 8, 93, 47, 190 and 529 s.

The hybrid-pi sign-off grew with the held-out points (from 547 to 736 per model to 1161 to 1686,
all four quarter points in every cell) and with five AC sweeps a point where there were two (the
frozen device's three drives, and ngspice's own AC, which is recorded). Signoff plays two corners
at a time on two cores, each about 30 s on one core with nothing stored, and runs two faults at a
time, so five faults take three rounds. A fault's build (``make model`` of one corner) took 64 s
to 82 s beside another, and its spec run, which reads every VBIC deck and all but its own model's
hybrid-pi decks from the store, 45 s to 100 s. With the VBIC deck writing two files a point in place
of seven, the hybrid-pi store and the kept key digests, the fault stage took 394 s to 498 s against
506 s before them. It stood over its target of 6 minutes in all four runs of that release, and the
spec stage met its 3 minutes in one of them. The run at 1915d3a met both on the faster host, with
more held-out points (1512 at hbt_typ 27 C, where there were 1346), so both stay in signoff/pending
(``thex:budget:``) until a run on a host of the earlier speed meets them.
