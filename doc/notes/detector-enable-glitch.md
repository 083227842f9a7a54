# Detector glitch at enable

## Failure

When CAL rose with IN held low at 0.1 V, CMP pulsed to 0.85 V at ss_cold and to the full supply at tt and the fast corners, for about a nanosecond, before it settled low.

## Cause

While CAL is low the header is off and the first inverter's output (stage1) drifts towards VSS through its NMOS. The header and the CMP pulldown were both driven from the same inverted CAL, so on the rising edge the pulldown let go while stage1 was still low and the output PMOS saw the recovering supply.

## Fix

The pulldown is now driven by its own hold signal, the inverse of a buffered CAL, made by an inverter with a 4 um NMOS. Its slow falling edge keeps the pulldown on until stage1 has recharged, and the pulldown was widened to 2 um so that it overrides the output PMOS in the meantime. Its rising edge is fast, so CMP is grabbed at once when CAL falls. CMP now peaks at 13 to 38 mV at the CAL edge over the five corners. The SAR logic is held in reset whenever CAL rises, so the glitch could not have changed a code, but CMP is specified low outside calibration.

## Run

Slow-ramp deck of the detector with CAL and IN driven through 1 kOhm, IN on 10 pF ramping at 15 mV/us and CMP loading a sg13g2_buf_1, at all five corners.
