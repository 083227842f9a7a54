# Wide-metal spacing between two wide lines

## Failure

The first version of `layout/rules.py` reported M1.e = 0 for two 0.4 um Metal1 lines 0.2 um apart over a 3 um run, which breaks the 0.22 um rule. The same version flagged a 0.16 um line at 0.21 um from a 0.31 um line, so only the case with both lines wide was missed. A notch of 0.23 um between two wide arms of one Metal4 shape was missed in the same way.

## Cause

Each wide-metal rule is measured as a separation check between a metal layer and its own wide part, which is the layer shrunk and grown by half the width threshold. This follows the way the PDK's KLayout deck writes M1.e, Mn.e, the .f rules and TM2.bR. KLayout shields separation checks by default, so it never measures through a shape on either input. When both lines are wide, the wide part of the far line lies exactly on the same line of the metal layer, and that copy shields the gap. With shielding off, KLayout reports the gap from both sides.

The PDK's deck uses the default shielding in these rules. It was not run on this case here.

## Fix

Shielding is now off in the wide-metal check. A gap measured through a third line then counts as well. Lines that keep the minimum width and space of their layer can only be that close under M1.f, where a 0.16 um line with 0.18 um on each side leaves 0.52 um between its neighbours. The count can therefore be too high only where such a line hides a long Metal1 neighbour from a line wider than 10 um and leaves no more than 10 um of the run open. The tests `test_two_wide_lines_count_once` and `test_notch_in_wide_line_fails` in `tests/test_rules.py` hold the case.

## Run

`python3 -m pytest -q tests/test_rules.py`, and a KLayout Python session that checked the two-line case once with shielding on (no edge pair) and once with it off (two edge pairs).
