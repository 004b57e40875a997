# Flow misses setup on the flag inputs before the synchronisers

## What failed

The first run of the flow took the RTL as it stood before the flags had synchronisers (before commit 142ea93, with mon read directly by the monitor sweep). repair_timing reported 35 endpoints with setup violations that it could not repair, and the routed block, timed at the slow corner with the 5 % derate, missed by 38 ps on the path from mon to monitor_timer[2] in the path delay group (`flow/run.sh /tmp/pt/flow/run1`, then the timing step of benches/flow.py on its database).

## Cause

The constraints bound every asynchronous input to 500 ps (a fifth of the period) as far as its first flip-flop, which assumes that the input goes straight into a synchroniser. While mon still fed the sweep's counters and comparators, the bound covered ten levels of logic, which take more than 500 ps at the slow corner.

## Fix

None in the flow. The synchronisers of commit 142ea93 put a flip-flop right behind every flag, and the same constraints then leave 445 ps of slack at the slow corner on these inputs. The bound stays as it is, so a flag that reaches logic before its synchroniser fails the flow again.
