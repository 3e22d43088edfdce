# Flow derate read 3.13 % on the six-channel sequencer: another path was timed without the derate

The flow's timing report reads the derate as the arrival time of the worst register path with the derates applied over the arrival of the worst register path with them removed.
On the four-channel sequencer this read 5.00 % both ways.
The first flow run of the six-channel instance (`bash flow/run.sh build/flow_iq flow/config_iq.mk`) wrote `derate late 1.0492 early 0.9687`, so the derate figure was 3.13 %, under the row's 5 %, although the SDC sets 5 % and nothing else changed.

Cause, found by listing the three worst register paths at each corner before and after `unset_timing_derate` on the routed database: the two searches did not pick the same path.
With the derate, the worst setup path at the slow corner ended at phase[4] (3.0671 ns), and without it at phase[3] (2.9232 ns), while phase[4] alone read 2.9211 ns, exactly 5 % less.
At the fast corner the worst hold path moved from phase[5] to phase[0] in the same way.
The four-channel design happened to keep the same worst paths, so its figure was right.

Fix: the report keeps the launching clock pin and the data pin of each worst register path, and times that same pair again once the derates are removed.
The six-channel run then reads `derate late 1.0500 early 0.9500`, and the four-channel flow rerun in a scratch folder gives the same slacks as before (297.8325 and 0.1199 ns), the same 5.00 %, and a routed gate netlist identical to the one in build/flow.
