# Placement of the cascode row

## Failure

With the stage-2 mirror back at 16/0.3 um, the drawn core failed DRC in
`signoff run signoff/ngcc_amp.toml` on commit `2f00d00`: three M2.b and two M3.b spacing errors
where the P2 spine taps the cascode and the P2 hold, and one V2.a error on the D6 spine.

## Cause

The cascode row was placed one row gap under the stage-2 mirror. The narrower mirror lifted it by
1.4 um, so its P2 track came within 0.5 um of the P2 hold's track on the same spine, and its D6
track within 0.1 um of the Gm2 input's, where the two via stacks overlapped.

## Fix

The script places the cascode row under the lower of the mirror's row gap and a point 0.7 um below
the Gm2 input, so its tracks clear those of the Gm2 input and the P2 hold whatever the mirror's
width. The core then passed DRC with zero errors, LVS and its own row, and the layout rules.

## Run

`signoff run signoff/ngcc_amp.toml -j 2` on commits `2f00d00` and `6fb02af`, with `make rules`.
