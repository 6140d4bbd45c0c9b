two-stage loop of ideal parts, open at the OTA input
.include two_stage.inc
vin inp 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1g
wrdata two_stage_open.txt v(tap) v(inp)
.endc
.end
