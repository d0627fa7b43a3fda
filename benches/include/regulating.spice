* Static logic at code 15
.subckt regulating vdd vss en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b

* enabled, calibration over
ren en vdd 1k
rcal cal vss 1k
rcalb calb vdd 1k
rclamp clamp vss 1k
rclampb clampb vdd 1k
rstrobe strobe vss 1k

* code 15, zero trim
rd4 d4 vss 1k
rd3 d3 vdd 1k
rd2 d2 vdd 1k
rd1 d1 vdd 1k
rd0 d0 vdd 1k
rd4b d4b vdd 1k
rd3b d3b vss 1k
rd2b d2b vss 1k
rd1b d1b vss 1k
rd0b d0b vss 1k
.ends
