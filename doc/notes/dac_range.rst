The linear DAC does not hold the threshold code over corners
============================================================

The dac bench (signoff sim, bench dac, each corner, 2026-12-23) gave these
common-mode zero-damping codes at the middle band with a base of 6 units and
steps of 1 to 16 units of 50 uA:

=========  ==============  ==================
Corner     Common mode     Differential mode
=========  ==============  ==================
tt         18.2            27.0
ss_cold    19.8            beyond 31
ss_hot     beyond 31       beyond 31
ff_cold    7.7             12.8
ff_hot     20.2            28.6
=========  ==============  ==================

Cause. The loss to cancel rises with temperature (coil resistance) while the
pmos gm per unit of current falls with temperature and slow process, so a
fixed current scale spans more than the 5-bit range. This is the case that
the design review raised as R4.

Status. Not fixed. The row dac_threshold_code stands in signoff/pending.
The planned fix is a constant-gm DAC reference from an rppd, so that gm per
code tracks the corner, with a start-up row for that reference.
