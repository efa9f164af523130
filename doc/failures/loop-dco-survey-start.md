# DCO survey read the ring 1 % fast

The loop bench took its DCO curve from runs of 20 DCO periods measured after the eighth. At tt,
band 10, the ring read 3.213 GHz at fine 128, and the preset for 3.2 GHz came out at code 123.
Over 60 ns the same deck shows the ring at 3.181 GHz over its first 32 periods, 3.1679 GHz from
5 ns on and 3.1683 GHz from 20 ns (band 10, fine 123, runs/loop/dev/tt/probe). The preset was
therefore about 12 codes low, and the whole deck started near 1 % slow, far from lock.

A dip of all code lines to 0 V for 0.2 ns at t = 0, as the logic's bridges give before their
first output, does not move the ring (runs/loop/dev/tt/probe/dip).

Fix: the survey measures 12 periods after the first 5 ns. Fine 128 at band 10 then reads
3.1804 GHz and the preset is 134.70.
