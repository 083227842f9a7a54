# Model fit with the output current servo

## Failure

The first `make model CORNER=tt` after the output current servo was added stopped with "the fitted
open loop has a pole in the right half-plane", and the model bench printed no figure.

## Cause

The model had five nodes, and PG was one of them. The fit takes each node's conductance from 1 to
100 kHz and its capacitance from a tenth of the unity-gain frequency to twice it. With the servo in
the core, the servo's loop, whose crossing lies near 3 MHz, raised PG's admittance in the low band
but had little gain left in the capacitance band, so the two bands described different nodes and
the fitted equations had no stable solution.

## Fix

The servo's output SO is a sixth node of the model, with two stages: the replica and the servo
amplifier from PG to SO (gms) and XMsg from SO to PG (gmg). The model bench brings SO out to a port
and injects a test current into it, so the admittance fit holds the servo open. The fit then
agreed with the extracted core's unity-gain frequency within 2.29 to 3.14 % over the corners, and
the model carries the servo's pole pair near 5 MHz.

## Run

`make model CORNER=tt` on commit `c725b26` before and on `acc0ade` after, and the model bench of
`signoff run signoff/vilnestbuffer.toml` on `acc0ade`.
