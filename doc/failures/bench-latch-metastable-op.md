# Comparator latch metastable in the static operating points

## Symptom

In the operating points of the static testbenches (ac, noise, psrr, cmrr) the comparator's set-reset latch sat at its metastable point, with cmp_raw and outb both at 0.88 V at tt_1v80_27c and 0.91 V at ss_1v70_0c with 1.9 V. The crowbar current of the latch and its output buffer raised the supply current of the operating point to 62.3 uA at tt_1v80_27c and 47.3 uA at ss_1v70_0c with 1.9 V, against 23.2 and 19.8 uA with the latch held (psrr bench, schematic). The settled operating point of the calibration bench showed the same at ss_1v70_0c (28.0 uA against 19.2 uA in the transient).

## Cause

With the comparator clock low both latch inputs are low, so the latch only holds, and its two halves are equal. The channel's operating point never converges from the first Newton iteration and always falls back to ngspice's dynamic gmin stepping. Its first step puts 1e-3 S on every node (1e-2 divided by gminfactor), where the latch is monostable and symmetric. A .nodeset is applied only until the first step converges, so it was lost, and the stepping then followed the symmetric solution down to the metastable point. A 100 kohm resistor from cmp_raw to vss did not break the tie either.

## Fix

fixture_static.sp and the calibration bench set `.nodeset v(xdut.cmp_raw)=0` together with `.option gminfactor=1e3`. The first gmin step is then 1e-5 S, where the latch is already bistable, so it keeps the state of the nodeset (a low decision) down to the final solution. A gminfactor of 1e4 held the latch in the static testbenches but not in the calibration bench at ss_1v70_0c, and 1e2 held it nowhere. With 1e3 the operating point draws what the transient draws (calibration with `--samples 0`: 23.17 against 23.19 uA at tt_1v80_27c, 19.21 against 19.24 uA at ss_1v70_0c, 29.68 against 29.71 uA at ff_1v90_70c).

Every testbench that solves an operating point prints latch_out_v, latch_outb_v, latch_split_v and idd_op_ua, and the rows latch_ac, latch_noise, latch_psrr and latch_cmrr require a split of at least 1.5 V. If a later change moves the first successful gmin step above about 3e-4 S, the state is lost again, which these figures show.
