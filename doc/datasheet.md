# nostrobeclock datasheet

nostrobeclock is an integer-N all-digital PLL on IHP SG13G2. A three-stage npn13G2 ring DCO runs
at 2.8 or 3.2 GHz from a 100 MHz reference, a CML toggle flip-flop divides it into the 1.4 or
1.6 GHz I clock and its quadrature Q, and a second toggle stage and a TSPC divide-by-7 or 8 bring
the feedback back to 100 MHz. A PFD and a 48-tap inverter-chain TDC measure the phase error for a
PI filter in SystemVerilog.

This is the first cut. Every analog block is transistors, the logic is the PI loop with a fixed
start, and the loop locks at the typical corner. Calibration, the sequencer and the model are not
built yet. Every figure below says where it comes from. All are schematic runs (no block is drawn
yet) or RTL runs; none is from the model, which does not exist yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_pad | in | 100 MHz reference from a 50 ohm source |
| clk_i, clk_q | out | 1.4 or 1.6 GHz CMOS clocks into 150 fF, Q a quarter cycle after I |
| vdd, vcc, vss | supply | 1.2 V ±5 %, 2.5 V ±5 %, ground |

In this cut the logic's parameters (mode, preset band and fine code, Kp, Ki) stand in for the
register block, and the analog top (spice/nbc_top.spice) brings the code, dither and TDC buses out
to the logic, which runs as RTL beside it.

## Blocks

| Block | Supply | Contents | Current at tt | Notes |
|---|---|---|---|---|
| nbc_bias | 2.5 V | two ln(8) VT cores (rppd and rsil replica) with start-up | 1.07 mA | doc/dco.md |
| nbc_dco | 2.5 V, codes 1.2 V | three npn13G2 stages with latch tuning, 5-bit cap_cmim bank, 8-bit segmented DAC | 4.4 mA | doc/dco.md |
| nbc_div4 | 2.5 V, outputs 1.2 V | input buffer, TFF1, TFF2 with dummy, three converters | 3.84 mA, 0.64 mA | doc/div4.md |
| nbc_tspc78 | 1.2 V | Johnson counter of TSPC flops with a retiming flop | 43 uA at 800 MHz | doc/cmos_blocks.md |
| nbc_refrx | 1.2 V | Schmitt trigger and taper | 9.6 uA | doc/cmos_blocks.md |
| nbc_pfd | 1.2 V | dither delay, kit-flop PFD with delayed reset | 24 uA | doc/tdc.md |
| nbc_tdc | 1.2 V | 48-tap chain, own 10-transistor capture flops, arbiter, retiming | 187 uA | doc/tdc.md |
| nbc_drv | 1.2 V | four-inverter taper into 150 fF | 0.61 mA each | doc/cmos_blocks.md |

The block currents come from each block's own bench at tt (schematic, the decks named in the block
notes). The divider's bench used a stand-in for its bias currents.

## DCO tuning at tt

Schematic runs of nbc_bias and nbc_dco, outputs loaded by a copy of the divider input, from the
loop bench's survey at tt (bench/loop.py, runs under `dco/` of its run folder).

| Band | Fine 128 |
|---|---|
| 0 | 3.947 GHz |
| 4 | 3.584 GHz |
| 8 | 3.201 GHz |
| 12 | 2.948 GHz |
| 16 | 2.617 GHz |
| 20 | 2.441 GHz |
| 24 | 2.249 GHz |
| 28 | 2.115 GHz |
| 31 | 2.048 GHz |

| Band 8, fine code | 0 | 64 | 128 | 192 | 255 |
|---|---|---|---|---|---|
| Frequency | 2.911 GHz | 3.052 GHz | 3.201 GHz | 3.359 GHz | 3.528 GHz |

3.2 GHz lies at band 8, fine 127.5 at tt. The fine range of band 8 is 19.3 % of its centre, so
the fine LSB is about 2.4 MHz, above the 1.9 MHz of the plan. doc/plots/dco_tuning_tt.png shows
the tuning curves (bench/dco_tuning.py).

## Temperature (first evidence for DR-1)

`make dco-temp` (bench/dco_temp.py), band 8 at tt, schematic. Decks in runs/dco/tt_b8_f*_t*/.

| Temperature | Fine 0 | Fine 128 | Fine 255 | Fine range |
|---|---|---|---|---|
| -40 C | 2.959 GHz | 3.203 GHz | 3.470 GHz | 15.95 % |
| 27 C | 2.911 GHz | 3.201 GHz | 3.528 GHz | 19.28 % |
| 105 C | 2.832 GHz | 3.165 GHz | 3.532 GHz | 22.09 % |

At the centre code the ring drifts by 1.19 % over -40 to 105 C, inside the 3 % budget of the
plan. At fine 0 it drifts 4.36 % and at fine 255 1.74 %. The fine gain changes by about ±16 %
over temperature, outside the ±12 % budget. These are not rows yet. fine_spare comes with the
model bench at every corner.

## Device voltages (first evidence for DR-11)

`make dco-soa` (bench/dco_soa.py), nbc_bias and nbc_dco at tt, schematic, over the last cycles of
a run at each code. Decks in runs/dco/soa_tt_b*_f*/.

| Band, fine | Worst device | Its voltage | Margin | Least HBT Vce margin |
|---|---|---|---|---|
| 0, 0 | band buffer pmos, drain-source | 1.200 V | 120 mV | 496 mV |
| 0, 255 | band buffer pmos, drain-source | 1.200 V | 120 mV | 435 mV |
| 31, 0 | bank switch nmos (xbank1.xm4n), drain-gate | 1.205 V | 115 mV | 500 mV |
| 31, 255 | bank switch nmos (xbank1.xm3p), drain-gate | 1.205 V | 115 mV | 440 mV |

The least margin is 114.7 mV, against the 1.32 V lv MOS limit. Only tt was run. At the fast corner
(1.26 V) the logic devices alone lose 60 mV of that, and the bank switch swing has not been run
there. The divider's own check, made while it was designed, found 1.318 V on a converter output
nmos at fast, 2 mV inside the limit (doc/div4.md), and the driver output reaches 1.298 V at fast
(doc/cmos_blocks.md). The row soa comes with the model bench.

## Loop at tt

LOOP_TABLE

## Run time (DR-5)

TIMING_TABLE
