# Flow slack timed without the routed wiring

## What failed

The flow bench printed a setup slack of 0.4453 ns and a hold slack of 13.2 ps for the routed pt_ctrl, and -12.1 ps with the planted fast-corner fault, but none of these figures included a wire. After extract_parasitics, report_parasitic_annotation found all 1742 drivers of the block unannotated. The output of check_setup went to the paths report, which nothing read.

## Cause

extract_parasitics fills the OpenROAD database with the extracted network, but the timer only uses parasitics that it has read itself. The stock final report writes the SPEF and reads it back, and the bench's own timing step left out that read-back. The slacks were therefore timed on pin capacitance alone.

## Fix

The timing step writes the extracted parasitics as SPEF and reads them back before it times the block, and the bench stops on any loaded driver without full parasitics, on any check_setup finding and on any slew or capacitance violation. On the same routed blocks the annotated timing gives 19.3 ps of hold slack at the fast corner in place of 13.2 ps and 0.4445 ns of setup slack in place of 0.4453 ns, and the fault's hold slack moves from -12.1 to -5.1 ps. The fault is still caught by hold_slack, with less margin than before. The unannotated drivers left after the read-back (18 in the clean block) drive no load.
