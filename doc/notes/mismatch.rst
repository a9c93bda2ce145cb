Mismatch notes
==============

1. Output resistance under mismatch
-----------------------------------

The specification's row ``rout_mismatch`` holds the output resistance of
both pads after calibration between 45 and 55 ohm, and CI judges it on ten
samples at tt. A larger draw is run outside CI with the same ``rout``
command testbench at tt, ss and ff, each sample being one calibration of
the replica and comparator followed by the pad measurement at the found
code, with the kit's mismatch models in every device of the sample. The
driver core is the extracted netlist of the drawn layout, as in sign-off,
and the bias, ESD, replica and comparator are schematics. Sample N uses
seed N, so a sample is the same in every run and the first ten are those
of CI.

The statistics per corner and pad are in the following table (extracted
driver core, run ``build/sweeps/mismatch_062ff79`` at commit 062ff79,
``signoff sim`` with 100 samples at each corner, summarised by
``scripts/mismatch_summary.tcl``). Sigma is the sample standard deviation.

======  =====  =======  =========  =========  =========  =========  =====
Corner  Pad    Samples  Least      Greatest   Mean       Sigma      Codes
======  =====  =======  =========  =========  =========  =========  =====
tt      padp   100      49.84 ohm  51.18 ohm  50.60 ohm  0.226 ohm  13-15
tt      padn   100      50.01 ohm  51.21 ohm  50.59 ohm  0.228 ohm  13-15
ss      padp   100      49.50 ohm  51.11 ohm  50.55 ohm  0.271 ohm  25-28
ss      padn   100      49.62 ohm  51.09 ohm  50.54 ohm  0.277 ohm  25-28
ff      padp   100      50.01 ohm  51.42 ohm  50.70 ohm  0.231 ohm  3-5
ff      padn   100      49.96 ohm  51.37 ohm  50.70 ohm  0.246 ohm  3-5
======  =====  =======  =========  =========  =========  =========  =====

Every one of the 600 values lies inside the 45 to 55 ohm of the row. The
largest, 51.42 ohm at ff, is 3.6 ohm under the upper limit. The widest
spread is at ss, where the mean plus three sigma is 51.38 ohm, and every
mean is at least 4.3 ohm, or 16 sigma of its corner, from the nearer
limit. The mean sits 0.5 to 0.7 ohm above 50 ohm because
the search stops on the last code above rext, which leaves 0 to one code
step (about 1 %) high. The nominal runs of the same invocation gave
50.32 ohm (code 14) at tt, 50.30 ohm (code 26) at ss and 50.54 ohm (code 4)
at ff.

2. Cost and repeatability
-------------------------

One sample took 2.2 to 7.0 CPU s at tt, 5.7 to 10.6 CPU s at ss and 4.5 to
9.9 CPU s at ff. The 300 samples took 1889 CPU s in all, about 33 minutes on
one process. Sample 1 at tt gave 51.13 and 51.03 ohm in this run and in a
separate run of ten samples, so the draw repeats.

3. Running
----------

The sweep is the make target ``mismatch``, which runs ``signoff sim`` on
the ``rout`` testbench with ``--corner tt,ss,ff --samples 100`` into
``build/mismatch`` and then ``scripts/mismatch_summary.tcl`` on that folder.
The summary reads the output of each sample's own run
(``spec/rout/CORNER_sample_N/command.log``), prints the table above and
writes it to ``summary.txt`` in the run folder. It fails on a missing
sample, a missing or garbled log, or a log without both pads and the code.
``signoff sim`` itself judges the row and prints whether every value met
it. The target fails when either step fails.

4. Not run
----------

The kit draws the width and length of a MOS with fingers merged into one
instance (``m``) once for the whole instance, while the threshold and
mobility terms scale with the total area. The extracted core merges the
parallel fingers of the pull-up switches, so their width term is drawn once
rather than per finger. The switches carry 2 to 5 % of each leg's
resistance, so the effect on the output resistance is well below the sigma
above, but it was not simulated apart. Mismatch was not run at the crossed
corners, which ``signoff sim`` does not know, nor on the driver's other
rows.
