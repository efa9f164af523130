# fine_kick, attempt 1: a steered DAC

## Change

The switched fine DAC was replaced by a steered one. Every segment conducts all the time, and two
equal lv NMOS switches steer its current into the sink (through the hv cascode MC) or into a dump
node. The dump is the source of a 40/0.3 um follower whose gate is driven by a two-stage amplifier
(PMOS pair 2/1 um on sink and dump, mirror 0.5/4 um, 0.3 pF Miller capacitor, 4.2 uA a branch), so
the dump sits within 0.1 mV of the sink at tt and fast and 0.2 to 0.46 mV above it at slow. The
thermometer decode was removed: eight binary segments, fine7 with 128 units down to fine0 with one,
units unchanged at 0.5/5 um. The switches drop about 25 mV at each segment's current (fine0 to
fine4 0.15 um wide at 4, 1.73, 0.87, 0.43 and 0.15 um, fine5 to fine7 0.47, 0.93 and 1.7 um at
0.13 um). Each bit has its own gate driver, a pass gate and two inverters to the sink switch and
three inverters to the dump switch, with a weak pull-up in the middle inverter so that the closing
switch conducts before the opening one lets go. One unit always flows in the sink and 16 in the
dump, so both cascode and follower conduct at fine 0 and 255.

## Figures

Schematic, signoff sim of the model bench at each corner, four toggles every 10 ns at the band of
3.2 GHz, as a share of one code's phase in a reference period:

| Corner, band | 63/64 | 127/128 | 191/192 |
|---|---|---|---|
| tt, band 10 | +5.1 % | +6.9 % | +5.6 % |
| slow, band 3 | +3.5 % | +12.0 % | +2.1 % |
| fast, band 18 | +5.4 % | +8.0 % | +6.3 % |

Every other row of the model bench held at the three corners (fine_spare 1072, 791 and 953 %,
soa unchanged). With the kick sized by the measured 127/128 excess the model locked from reset
within 14.68, 14.91 and 14.88 us at tt, slow and fast over -40, 27 and 105 C in both modes, with
bandwidth 1.051, 1.137 and 1.097 MHz, margin 64.5, 60.1 and 65.7 deg and jitter 10.43 ps at slow.
The divider bench met divider_low and divider_high at the three corners and iq_skew_nominal held
at tt and slow.

## Why it is not in the design

At fast the skew bench's DCO state deck (band 18, fine 131) stopped on "Timestep too small", so
iq_skew_nominal gave no value there. The loop bench, the start-up bench beyond tt, the ±8 step of
the design review and the crossings were not run with it. The amplifier's offset under mismatch
was not simulated; each millivolt between dump and sink costs about 3.5 % a toggle.
