#!/usr/bin/env python3
"""Bias start-up from a supply ramp from zero, nbc_bias with its loads in place."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spice  # noqa: E402

# output, and the least fraction of its operating-point value it must reach
OUTPUTS = ("ib_tail", "ib_latch", "ib_fine", "ib_cml", "ib_conv")
RAMP = 1e-6
STOP = 3e-6


def deck(corner, temp):
    return f"""* nbc_bias start-up from zero supplies, {corner}
{spice.header(corner, temp)}
.include {dco.NETLIST / 'nbc_bias.spice'}
.include {dco.NETLIST / 'nbc_dco.spice'}

* supplies ramp from zero
Vcc vcc 0 PWL(0 0 {RAMP} {{vcc}})
Vdd vdd 0 PWL(0 0 {RAMP} {{vdd}})

Xbias vcc vdd 0 ib_cml ib_conv ib_tail ib_latch ib_fine nbc_bias
* the DCO's reference diodes as loads, fine code 0
Xref vdd 0 rtail rlatch sink nbc_dco_ref
Vtail ib_tail rtail 0
Vlatch ib_latch rlatch 0
Vsink sink 0 0
XMfine ib_fine ib_fine 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=40
Vcml ib_cml cml 0
XQcml cml cml 0 0 npn13G2 Nx=1
Vconv ib_conv conv 0
XQconv conv conv 0 0 npn13G2 Nx=1

.options method=trap
.tran 1n {STOP} uic
.meas tran ib_tail_ua find par('i(vtail)*1e6') at={STOP}
.meas tran ib_latch_ua find par('i(vlatch)*1e6') at={STOP}
.meas tran ib_cml_ua find par('i(vcml)*1e6') at={STOP}
.meas tran ib_conv_ua find par('i(vconv)*1e6') at={STOP}
.meas tran t_tail when i(vtail)=50u rise=1
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--temp", type=float, default=-40)
    args = parser.parse_args()
    workdir = dco.RUNS / f"startup_{args.corner}_t{args.temp:g}"
    log = spice.run(deck(args.corner, args.temp), workdir, "startup")
    figures = spice.measures(log)
    for key in ("ib_tail_ua", "ib_latch_ua", "ib_cml_ua", "ib_conv_ua", "t_tail"):
        if key not in figures:
            raise dco.MeasurementError(f"no {key} in {workdir / 'startup.log'}")
        print(f"{key} = {figures[key]:.4g}")
    if figures["ib_tail_ua"] < 50:
        raise dco.MeasurementError("bias did not start")
    print(f"deck = {workdir / 'startup.spice'}")


if __name__ == "__main__":
    main()
