Slicer input capacitance closed the typical eye
===============================================

The preamplified slicer was first sized for the planned 5 mV of offset
sigma, with a 6.4 by 0.35 um input pair. It reached 4.3 mV, but each input
carried 22.5 fF, so four slicers put 90 fF on each CTLE output. The lane's
bandwidth at tt fell from 2.8 to 1.4 GHz (ac, schematic) and the tt PRBS run
made 85 errors with the eye closed at the slicer input.

The pair is now 2.4 by 0.25 um (6.7 fF per input, 7.5 mV sigma over 20
samples at tt), and the CTLE was doubled in size for the remaining load,
which restored 2.78 GHz and 0 errors at tt. The planned 5 mV stays open as
finding R6.
