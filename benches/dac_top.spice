.include supply.spice

* LOGIC
alogic [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [du14 du13 du12 du11 du10 du9 du8 du7 du6 du5 du4 du3 du2 du1 du0 db3 db2 db1 db0] stovik_logic
.model stovik_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stovik_logic_cosim.vvp"]

* Outputs leave as a kit standard cell drives them: 1 ns edges behind 2 kOhm.
aout [du14 du13 du12 du11 du10 du9 du8 du7 du6 du5 du4 du3 du2 du1 du0 db3 db2 db1 db0]
+ [ou14 ou13 ou12 ou11 ou10 ou9 ou8 ou7 ou6 ou5 ou4 ou3 ou2 ou1 ou0 ob3 ob2 ob1 ob0] bench_out
.model bench_out dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 t_rise=1n t_fall=1n
rdu0 ou0 u0 2k
rdu1 ou1 u1 2k
rdu2 ou2 u2 2k
rdu3 ou3 u3 2k
rdu4 ou4 u4 2k
rdu5 ou5 u5 2k
rdu6 ou6 u6 2k
rdu7 ou7 u7 2k
rdu8 ou8 u8 2k
rdu9 ou9 u9 2k
rdu10 ou10 u10 2k
rdu11 ou11 u11 2k
rdu12 ou12 u12 2k
rdu13 ou13 u13 2k
rdu14 ou14 u14 2k
rdb0 ob0 b0 2k
rdb1 ob1 b1 2k
rdb2 ob2 b2 2k
rdb3 ob3 b3 2k

* CORE
xcore iout iref range en u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 vdd 0 stovik_core

* LOAD
* The specification's sensor: 0.9 V through 5 kOhm, 2 pF at the pin.
VLOAD sensor 0 0.9
RLOAD sensor iout 5k
CLOAD iout 0 2p
