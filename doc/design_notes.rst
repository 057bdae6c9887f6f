Design notes
============

Each entry records a design failure met while the circuits were built, with
its cause and the fix that the netlists carry. Figures are from ``signoff sim``
runs of the development testbenches in ``benches/blocks`` at the corner named.

Bias
----

Core current too high
   The beta-multiplier core settled near 40 uA and the reference amplifier's
   tail left saturation. The degeneration resistor (l = 20 um) was too short.
   It is now l = 50 um, which gives about 7 uA a branch.

PMOS threshold against length
   The pfet_01v8 threshold rises from 0.74 V at L = 0.15 um to 1.19 V at
   L = 1 um (tt). Long PMOS loads pulled nodes to the rail and V_CM came out
   100 mV low. PMOS devices in the bias and error-amplifier paths use
   L = 0.5 um or less (0.25 um for the amplifier load).

Reference loop margin
   The reference amplifier had 54 degrees of phase margin. Its compensation
   capacitor is now 3.2 pF, which gives at least 69 degrees at every corner.

Headroom at ss_cold
   The reference pair's tail had 35 mV of margin at ss_cold. The pair moved to
   W = 32 um, L = 0.5 um.

TIA
---

Mirror error from short PMOS
   Copies at L = 0.15 um with unequal Vds gave a 1.8 mA tail instead of
   1.3 mA and load sources at half their value. The 1:1 copies use L = 0.5 um,
   and the load-source diode has a 1.5 R_B resistor from drain to gate so that
   its Vds matches the load sources.

Error amplifier offset
   The common-mode amplifier's output sits near VDD - 0.25 V while its diode
   sits near VDD - 0.9 V, which gave 27 mV of systematic offset. A resistor of
   0.67 V between the diode's drain and gate cut it to 1.5 mV (12 mV remain at
   ss_cold).

Tail noise
   The input-referred noise was 159 nA at ss_hot, because the tail's noise
   splits into the signal device as much as the pair's own. Degenerating the
   tails with 0.75 V_D cut the tail share from 52 to 15 nA a half.

Loop gain
   The loop gain stayed at 2.5 to 2.8, limited by the pair's output
   resistance (about 1 kohm at L = 0.15 um) and by body effect. An NMOS
   cascode with its gate at VDD and pair bodies on the tail node raised it to
   3.2 at tt. The bodies on the tail node need an isolated p-well (deep
   n-well) when the TIA is drawn.

Transimpedance feed-through
   The input current also reaches the output through Rf into the amplifier's
   output resistance, so Z = (A Rf - R_o)/(1 + A), and the first cut read
   0.6 dB low. R_a was lengthened to 7.1 um.
