Design failures
===============

Each note gives what failed, why, and what was changed.

Kit cells stop long transients
------------------------------
The settling run stopped with "timestep too small" at the first PFD reset, on a node
inside the kit buffer that drives the reference. The kit's cell netlists carry
attofarad parasitics behind few-ohm resistors, and ngspice's default charge tolerance
(10 fC) let the step grow far beyond those nodes' time constants, so trapezoidal
integration rang on them until Newton failed. The loop decks now set
``chgtol=1e-17``; a flop alone ran clean at 50 ps steps with it, and failed without it.

Behavioural divider edges outrun the step
-----------------------------------------
With a 200 ps maximum step the behavioural divider's output, a tanh of the
accumulated phase, jumped rail to rail inside one step and the PFD's flops failed to
converge. A time-dependent source gives ngspice no breakpoints, so the settling run
holds its step to 20 ps, which resolves the 30 ps edge.

The TSPC divider has no operating point
---------------------------------------
Every deck that holds the divider failed its operating point, since the dynamic
nodes of the TSPC flops have no DC solution. Those decks now start from zero with the
supply ramped in 0.3 ns (``uic``), as at power-up, hold the divider in reset while the
bias, regulator and ring come up, and preset the filter with ``.ic``.

Stale fits gave the settling run a frequency error
--------------------------------------------------
A trial settling run started 0.8% off frequency and swung to -390 ps before it
recovered, because its ring fit came from an earlier regulator. The preset is now
taken from the same fitted curve that the deck's behavioural ring uses, measured in
the same run, and the model starts from the frequency error that the run shows in its
first cycles.
