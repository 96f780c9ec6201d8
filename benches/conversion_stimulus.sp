* conversion bench stimulus, typed out by make_stimulus.py from tests/cases/conversion_frames.toml

* pin sources
vs_rst_n s_rst_n 0 pwl(0n {vdd_dig} 0.1n {vdd_dig} 0.3n 0 200n 0 200.2n {vdd_dig})
vs_start s_start 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 46700n {vdd_dig} 46700.2n 0)
vs_wen s_wen 0 pwl(0n 0 300n 0 300.2n {vdd_dig} 1900n {vdd_dig} 1900.2n 0 34300n 0 34300.2n {vdd_dig} 35900n {vdd_dig} 35900.2n 0)
vs_wdata s_wdata 0 pwl(0n 0 300n 0 300.2n {vdd_dig} 34300n {vdd_dig} 34300.2n 0)
vs_waddr0 s_waddr0 0 pwl(0n 0 400n 0 400.2n {vdd_dig} 500n {vdd_dig} 500.2n 0 600n 0 600.2n {vdd_dig} 700n {vdd_dig} 700.2n 0 800n 0 800.2n {vdd_dig} 900n {vdd_dig} 900.2n 0 1000n 0 1000.2n {vdd_dig} 1100n {vdd_dig} 1100.2n 0 1200n 0 1200.2n {vdd_dig} 1300n {vdd_dig} 1300.2n 0 1400n 0 1400.2n {vdd_dig} 1500n {vdd_dig} 1500.2n 0 1600n 0 1600.2n {vdd_dig} 1700n {vdd_dig} 1700.2n 0 1800n 0 1800.2n {vdd_dig} 34300n {vdd_dig} 34300.2n 0 34400n 0 34400.2n {vdd_dig} 34500n {vdd_dig} 34500.2n 0 34600n 0 34600.2n {vdd_dig} 34700n {vdd_dig} 34700.2n 0 34800n 0 34800.2n {vdd_dig} 34900n {vdd_dig} 34900.2n 0 35000n 0 35000.2n {vdd_dig} 35100n {vdd_dig} 35100.2n 0 35200n 0 35200.2n {vdd_dig} 35300n {vdd_dig} 35300.2n 0 35400n 0 35400.2n {vdd_dig} 35500n {vdd_dig} 35500.2n 0 35600n 0 35600.2n {vdd_dig} 35700n {vdd_dig} 35700.2n 0 35800n 0 35800.2n {vdd_dig})
vs_waddr1 s_waddr1 0 pwl(0n 0 500n 0 500.2n {vdd_dig} 700n {vdd_dig} 700.2n 0 900n 0 900.2n {vdd_dig} 1100n {vdd_dig} 1100.2n 0 1300n 0 1300.2n {vdd_dig} 1500n {vdd_dig} 1500.2n 0 1700n 0 1700.2n {vdd_dig} 34300n {vdd_dig} 34300.2n 0 34500n 0 34500.2n {vdd_dig} 34700n {vdd_dig} 34700.2n 0 34900n 0 34900.2n {vdd_dig} 35100n {vdd_dig} 35100.2n 0 35300n 0 35300.2n {vdd_dig} 35500n {vdd_dig} 35500.2n 0 35700n 0 35700.2n {vdd_dig})
vs_waddr2 s_waddr2 0 pwl(0n 0 700n 0 700.2n {vdd_dig} 1100n {vdd_dig} 1100.2n 0 1500n 0 1500.2n {vdd_dig} 34300n {vdd_dig} 34300.2n 0 34700n 0 34700.2n {vdd_dig} 35100n {vdd_dig} 35100.2n 0 35500n 0 35500.2n {vdd_dig})
vs_waddr3 s_waddr3 0 pwl(0n 0 1100n 0 1100.2n {vdd_dig} 34300n {vdd_dig} 34300.2n 0 35100n 0 35100.2n {vdd_dig})
vs_trim0 s_trim0 0 0
vs_trim1 s_trim1 0 {vdd_dig}
vs_trim2 s_trim2 0 {vdd_dig}
vs_trim3 s_trim3 0 0
vs_act0 s_act0 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 33800n 0 33800.2n {vdd_dig})
vs_act1 s_act1 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 33800n 0 33800.2n {vdd_dig})
vs_act2 s_act2 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 33800n 0 33800.2n {vdd_dig})
vs_act3 s_act3 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 33800n 0 33800.2n {vdd_dig})
vs_act4 s_act4 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 33800n 0 33800.2n {vdd_dig})
vs_act5 s_act5 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 33800n 0 33800.2n {vdd_dig})
vs_act6 s_act6 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 33800n 0 33800.2n {vdd_dig})
vs_act7 s_act7 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 33800n 0 33800.2n {vdd_dig})
vs_act8 s_act8 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 46600n 0 46600.2n {vdd_dig})
vs_act9 s_act9 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 46600n 0 46600.2n {vdd_dig})
vs_act10 s_act10 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 46600n 0 46600.2n {vdd_dig})
vs_act11 s_act11 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 46600n 0 46600.2n {vdd_dig})
vs_act12 s_act12 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 46600n 0 46600.2n {vdd_dig})
vs_act13 s_act13 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 46600n 0 46600.2n {vdd_dig})
vs_act14 s_act14 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 46600n 0 46600.2n {vdd_dig})
vs_act15 s_act15 0 pwl(0n 0 8200n 0 8200.2n {vdd_dig} 21000n {vdd_dig} 21000.2n 0 46600n 0 46600.2n {vdd_dig})
.param t_stop=59437.5n

* source resistances onto the pins
rpin_rst_n s_rst_n rst_n 1k
rpin_start s_start start 1k
rpin_wen s_wen wen 1k
rpin_wdata s_wdata wdata 1k
rpin_waddr0 s_waddr0 waddr0 1k
rpin_waddr1 s_waddr1 waddr1 1k
rpin_waddr2 s_waddr2 waddr2 1k
rpin_waddr3 s_waddr3 waddr3 1k
rpin_trim0 s_trim0 trim0 1k
rpin_trim1 s_trim1 trim1 1k
rpin_trim2 s_trim2 trim2 1k
rpin_trim3 s_trim3 trim3 1k
rpin_act0 s_act0 act0 1k
rpin_act1 s_act1 act1 1k
rpin_act2 s_act2 act2 1k
rpin_act3 s_act3 act3 1k
rpin_act4 s_act4 act4 1k
rpin_act5 s_act5 act5 1k
rpin_act6 s_act6 act6 1k
rpin_act7 s_act7 act7 1k
rpin_act8 s_act8 act8 1k
rpin_act9 s_act9 act9 1k
rpin_act10 s_act10 act10 1k
rpin_act11 s_act11 act11 1k
rpin_act12 s_act12 act12 1k
rpin_act13 s_act13 act13 1k
rpin_act14 s_act14 act14 1k
rpin_act15 s_act15 act15 1k
