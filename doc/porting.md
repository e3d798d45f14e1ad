# Porting from 0.18 um, 1.8 V to SG13G2, 1.2 V

mbaza-quadmix keeps the stacked-switch technique of the 0.18 um, 1.8 V current-driven passive mixer in *A 900 MHz Zero-IF RF Transceiver for IEEE 802.15.4g SUN OFDM Systems* (section IV, Fig. 3 and equation (1)) and carries it to the sg13_lv devices of IHP SG13G2 at 1.2 V. The sections below say what had to change and why. You need them when you compare this block with the older one or move it again.

## Switch headroom and gate drive

At 1.8 V the switch sources could sit near mid-supply and still see more than 0.5 V of overdrive. At 1.08 V (the low end of the supply range) the LO buffers swing only to 1.08 V and the NMOS threshold is 0.62 V at slow_cold, so the switch sources, and with them the TIA inputs, must sit low: 0.15 to 0.20 V. That leaves about 0.25 V of overdrive and a switch on-resistance of about 1.25 kohm·um at slow_cold. Each switch is 48 um wide, because a 24 um path saturates under the blocker current at slow_cold. A closed path of the drawn core measures 65 ohm at slow_cold with 1 mA flowing.

## Split input and output levels

A PMOS input pair is the only one that works at 0.15 to 0.20 V, but the TIA outputs must sit higher to carry the baseband blocker. The old design ran both at one level. Here DC current flows from each output through RF and returns to vss through RCM, so the input level is the fixed rppd ratio RCM/(RF + RCM) of the output level, about 0.6. Both resistors are rppd, so the ratio holds over process and temperature.

## Class-AB output

With the Gm near 6.8 mS, each TIA output must source about 0.9 mA peak per side under the -12 dBm blocker: the blocker current through RF and CF, the Miller current and the DC into RF. A class-A second stage would need more than the power row allows. The second stage is therefore class AB. Each output PMOS gate sits on a diode fed by a fixed sink less a mirrored copy of its own side's NMOS current, so the PMOS current rises as the NMOS turns off at any frequency down to DC, and a coupling capacitor carries the gate at the blocker's frequency. A left-half-plane zero from the nulling resistor sets the margin.

## Common-mode feedback

At an output level of 0.30 to 0.35 V no error-amplifier input pair has room. The CMFB senses each output through an rppd divider toward the supply into an NMOS error pair, and takes its reference through an identical divider, so the divider ratio cancels.

## Quadrature LO

The older design divided a VCO by two to get its quadrature LO. This block takes the four phases from outside through 50 ohm as full-swing sines, 3.4 V/ns at mid-supply at 1.2 V, and squares them up in tapered buffers. The buffers invert, so each gate clock comes from the opposite bench phase. With a sine, the first stage's threshold sets the duty cycle and its threshold mismatch becomes skew, so the first stage is sized for matching rather than drive, and its PMOS is weak enough that the duty sits near 48% and adjacent windows never conduct together. The first stage is a NOR with the inverted enable, so a disabled block holds every switch gate low. Quadrature accuracy then rests on the bench phases and on the matching of the buffers and switches, which the image-rejection bench checks under mismatch.

## Gm without a tail

A tail current source does not fit under the pair at 1.08 V (see R2 in the design review). The pair has no tail. Each source returns to vss through one half of the degeneration, and the gates are biased from a constant-gm replica, so Gm tracks the rppd degeneration over corners.
