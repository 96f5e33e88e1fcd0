# THEX

THEX (Transistor Hybrid-pi EXtraction) checks the npn13G2 HBT of the IHP SG13G2 kit. It runs the
kit's VBIC model in ngspice as if it were a device on a probe station, extracts the hybrid-pi
equivalent circuit of Dousset et al. with its closed-form expressions at every bias point, writes
the element table and SPICE subcircuits, and plays the model back against the full VBIC model at
bias points and frequencies that the extraction never read. The subcircuits hold from 4.88 GHz to
41.24 GHz, the band that the playback judges. Below 4.88 GHz they miss the self-heated device by
more than 5%, most in Y22 at high current, because its self-heating still moves \|Y22\| there (8%
to 24% at 1 GHz, design review case 2). doc/method.rst describes the method as built, and
doc/design_review.rst the faults found in the plan and how each is covered.

## Set-up

Two commands on a fresh machine, from the project's root:

    make run     # creates .venv, extracts npn13G2 at hbt_typ, 27 C, and plays the model back
    make test    # creates .venv and runs the tests

`make run` prints where the results are: the element table, the model's metadata, the
subcircuits and the Touchstone files in build/models/npn13g2_1/, and the playback's report in
build/playback/.

THEX needs ngspice 45, the ihp-sg13g2 kit under $PDK_ROOT, Python 3.11, and the machine's sign-off
command `signoff`. The optimiser comparison of the findings uses lmfit, which `make venv` installs with
the other packages. CI has run on Python 3.11.2 (Debian's python3.11, the oldest it has run) and
3.11.7. `make venv` installs the package versions of constraints.txt, and the package pins numpy's
and OpenBLAS's kernels to x86-64-v3 (AVX2 and FMA) when it is imported, so that every host computes
the same tables; a host without AVX2 and FMA fails at import (doc/method.rst, Arithmetic). The window scans and the solve are compiled by numba; `make venv` compiles them
once into thex/__pycache__ (about 20 s), and later runs load them from there. Sign-off is `signoff run signoff/hybrid_pi.toml` after `make models` (`make
signoff` does both); its last
line is the verdict, and only SIGNOFF PASS is signed off. What is not met yet stands in
signoff/pending with its reason.

## Commands

| command | does |
| --- | --- |
| `thex extract --corner hbt_typ --temp 27` | runs the benches (flybacks and hot Z on the frozen device at junction rises of 0 K to 125 K, the cold bench for the overlaps and the substrate branch, the extraction session with the self-heated bias search and the frozen device at each point's rise) and writes the element table, metadata, subcircuits and Touchstone views; a subcircuit that misses the self-heated device by more than 5% in a class at its own bias point is left out of the library and the hybrid-pi Touchstone views and named in the library's header; where the extraction flips the Cbc/Cc split, the table carries it from the neighbouring points and keeps the extracted values beside it |
| `thex extract --all` | extracts the nine models (hbt_typ, hbt_bcs and hbt_wcs at -40, 27 and 125 C), all benches and sessions side by side up to the core count, one thread each (`make models`) |
| `python -m thex.corners npn13g2_1` | the corner-order check: compares the three sections at each temperature and bias point, prints the card-ordered inversions (which fail) and the intrinsic ones (findings); `--write-left-out` writes the cells whose card-ordered quantities stay inverted |
| `thex misses` | prints the miss list of the last extraction: elements with no value and why, and unstable elements with their movement when their windows are widened (`--pending` prints their signoff/pending rows) |
| `thex model --at VCE IC` | prints the interpolated hybrid-pi subcircuit at a bias point |
| `thex report` | writes the parasitics report (the cold bench against the card) and the windows report (widening and sensitivity study) to build/reports/, and the plots of 1.0 V, 1 mA to build/plots/ (`make report`, which also runs the findings with the optimiser at all nine models and the transient check at 40 GHz; `--out reports` refreshes the committed copies, `--at VCE IC` plots more points) |
| `thex findings` | prints every finding of the nine built models by rule (negative and non-monotonic elements beyond their uncertainty, inverted corner order, approximation limit, avalanche onset, unstable or missing windows, self-heating, unreachable bias, extrinsic mismatch, each left-out cell's explanation), with the regions to avoid; writes a page per model to build/reports/ and a map per model to build/findings/; `--model hbt_typ:27` prints one model's findings and the counts of all nine, `--optimiser` fits every point of `--corner`/`--temp` with lmfit beside the closed form, `--check-pending signoff/pending` fails when the list does not hold the unresolved points |
| `make findings` | refreshes the committed pages reports/findings_*.md, with the optimiser comparison at all nine models |
| `thex playback` | plays the model back at the held-out points (the centre and the four quarter points of every cell, and the points a model names), and every subcircuit of the library at its own bias point, against the self-heated reference, the frozen VBIC device's AC with its thermal loop closed with the right sign, and prints the same errors against ngspice's own self-heated AC beside them; either side is read from build/playback_store where the same deck ran before (`--no-store` simulates both afresh) |
| `thex benchmark` | times three extractions on one core against bare ngspice on the same decks, and prints the median ratio (`make benchmark`) |
| `thex transient` | checks the self-heated reference against sinusoidal transients of the self-heated device at one bias point per temperature, at 5 GHz (`make transient`, in CI) or at `--frequency 40e9` (`make report`) |
| `make undetermined` | extracts the nine models again with the study's x86-64-v2 arithmetic into build/x86-64-v2 and writes reports/undetermined.md, the points whose elements follow the arithmetic |

## Layout

| path | contents |
| --- | --- |
| thex/ | the package |
| benches/ | ngspice deck templates |
| cells/ | the device wrapper |
| models/ | the committed list of regions left out of the model |
| reports/ | short committed reports, each written by the command named in its first lines |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | method and design review |
| tests/ | pytest; cases/ for inputs we write, fixtures/ for values taken from elsewhere, faults/ for planted bugs |
