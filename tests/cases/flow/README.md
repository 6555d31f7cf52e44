# Flow bench cases

Inputs of flow/tests/test_flow.py. The clean ones are cut from a run of `python3 flow/flow.py` on commit 6d59426 (build/flow); the others are those, edited by hand as the table says.

| File | From | Edit |
|---|---|---|
| timing_slow.txt, timing_fast.txt | flow/report.tcl's output at each corner (timing_slow.txt, timing_fast.txt) | the paths after the end left out |
| timing_negative.txt | timing_slow.txt | setup -0.2414 ns, tns -1.3310; hold -0.0312 ns, tns -0.0520 |
| timing_garbled.txt | timing_slow.txt | setup slack written 0.15x85 |
| timing_infinite.txt | timing_slow.txt | setup slack INF, as for a design with no timed path |
| timing_no_hold.txt | timing_slow.txt | the hold section left out |
| timing_cut.txt | timing_slow.txt | cut off before its end |
| timing_unconstrained.txt | timing_slow.txt | check_setup reports 3 unconstrained endpoints |
| route.log | the flow's detailed-routing log (5_2_route.log) | only the violation counts, the end of routing and the antenna checks kept |
| route_left.log | route.log | the last iteration's count of 0 left out, so that 11 stands last |
| route_cut.log | route.log | cut off in the fourth iteration, before routing completes |
| route_garbled.log | route.log | last count written none |
| route_antenna.log | route.log | the last antenna check finds 2 nets |
| route_no_antenna.log | route.log | the antenna checks' net counts left out |
| final_drc_three.rpt | flow/drc.tcl's check of 6_final.odb with three cells moved 0.13 um to the right | none |
| final_drc_clean.rpt | flow/drc.tcl's check of 6_final.odb | none: a clean check writes an empty report |
| final_drc_garbled.rpt | final_drc_three.rpt | a box without its comma |
| final_drc_no_box.rpt | final_drc_three.rpt | two violations without their boxes |
