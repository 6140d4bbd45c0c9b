two-stage loop of ideal parts, closed, with an OTA input noise resistor
.include two_stage.inc
vnin tap tapx dc 0 ac 1
rn tapx inp {rn}

.control
set wr_singlescale
set wr_vecnames
noise v(out) vnin dec 40 10k 100meg
setplot previous
wrdata two_stage_noise.txt onoise_spectrum
.endc
.end
