# Supply current with EN low

## Failure

With EN low the buffer drew 0.60 mA at tt and 3.23 mA at ff_hot from its VDD pin, more than while regulating (1.75 mA at tt).

## Cause

EN low turns VBP and VBN off, which leaves V02 between XM8 and XM9 with both off. Leakage carried V02 up to about 0.5 V at tt and 0.9 V at ff_hot, which turns on the Gm3 input XM11, its mirror and, through V03, the output stage. N1B sits on a node of the same kind between XM3, XM5 and the DAC switches.

## Fix

The core takes EN as a port and makes its own complement. NMOS switches hold N1B, V02 and V03 at VSS and PMOS switches hold P2, P3 and the output source's gate PG at VDD, so every stage input sees a gate voltage that keeps it off. Each switch is of minimum size and is off while regulating. The `powerdown` bench then read 0.027 uA at tt and 1.49 uA at ff_hot on the schematic, where the remainder is mostly leakage of the short output source into the 10 kOhm load (OUT at 4.8 mV).

## Run

`signoff sim signoff/vilnestbuffer.toml powerdown --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`, before and after the holds, with the system's IBIAS mirror on a supply of its own.
