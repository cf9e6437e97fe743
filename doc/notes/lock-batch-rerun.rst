Lock deck ran its transient twice
=================================

The first behavioural run of the lock deck printed two sets of measurements,
the second with ``power_mw`` failed, and took twice the expected time. In batch
mode ngspice runs the ``.control`` section and then runs the analysis that the
``tran`` command left in the circuit once more, and the second pass cannot
evaluate a ``.meas ... param`` that depends on the first. A ``.tran`` card
beside a ``tran`` command in ``.control`` does the same.

Fix: the deck keeps its analysis in ``.control`` only (``tran 20p $&tstop``,
with ``tstop`` passed by ``.csparam``) and ends the section with ``quit`` after
``wrdata``, so one transient is run and measured.
