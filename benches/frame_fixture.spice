* Frame bench fixture
* supply and reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
vreference ref_source 0 {vdd}
ireference ref_source iref 5u
rreference iref vss 1g
creference iref vss 1p

* clock and reset through 50 ohm with 100 ps edges
vclock clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock clk_source clk 50
vrst rst_source 0 pwl(0 0 55n 0 55.1n {vdd})
rrst rst_source rst_n 50

* trim word left at its reset value
vtrim_load trim_load_source 0 0
rtrim_load trim_load_source trim_load 50
vtrim trim_source 0 0
rtrim4 trim_source trim_data4 50
rtrim3 trim_source trim_data3 50
rtrim2 trim_source trim_data2 50
rtrim1 trim_source trim_data1 50
rtrim0 trim_source trim_data0 50

* 200 fF sensor and the idle test step
cdetector in vss 200f
vstep step_source 0 1.0
rstep step_source inj 50

xchannel in inj iref clk rst_n frame gate convert trim_load
+ trim_data4 trim_data3 trim_data2 trim_data1 trim_data0
+ code7 code6 code5 code4 code3 code2 code1 code0 underflow ready vdd vss mislope
