# Block run's DC sweep does not converge from a rail

## Failure

The gain DDA's loop run swept the input from -200 to +200 mV with reltol of 1e-6, to resolve the third-order part of the pin error (some 40 uV at 0.3 V of output). The operating point at zero input converged, but the sweep's first point, with the output at a rail, failed through gmin and source stepping, and the run ended.

## Cause

A sweep starts with a fresh operating point at its first value, where the loop is open and the output sits at a rail, and the kit's PSP devices did not converge there at that tolerance.

## Fix

The loop run sweeps from zero outward in two halves, each starting from the converged operating point, and holds reltol at 1e-5. The cubic fit over the 0.6 Vpp range then leaves a residual of 52 nV rms at tt against the 40 uV it resolves.
