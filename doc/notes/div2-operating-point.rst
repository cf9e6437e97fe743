div2: no operating point in the duty trim's speed bench at ff
=============================================================

With the first C2MOS cell the dtrim_speed bench at ff and -40 C did not find its
operating point. gmin stepping and source stepping both failed, and the
transient operating point had not finished when the 5 minute time-out ended the
run. The same bench converged at tt and -40 C, at ss and -40 C and at ff and
125 C, and the earlier cell converged at ff and -40 C by source stepping. The
run still failed with the release flop replaced by a chain of inverters, with
the flop's keepers removed, and with the dummy drains removed and the freeze
pfet narrowed to 24 um.

In reset only p90 and p270 were held by reset devices. p0 and p180 were set by
the slave alone, through clock devices that are half on at the operating point
and a cross-coupled keeper that also has a solution with both nodes at
mid-supply. Two of the 1 um devices that gave p0 and p180 the drains of the
reset devices now hold them too, an nfet on rstd pulling p0 low and a pfet on
rstb pulling p180 high. They agree with what the slave writes in reset and let
go together with the reset nfet on p270. The bench then found its operating
point by gmin stepping and read fast_fail_codes = 0 at 1853 MHz (dtrim_speed,
ff, -40 C, schematic, nominal).
