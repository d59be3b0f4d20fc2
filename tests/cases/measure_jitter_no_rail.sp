jitter measurement, rail noise analysis missing
* expected: no figure, though the OUT noise plot holds an onoise_total
.subckt trigger_standin in out vdd vss
* OUT is ten times IN's distance below the 0.6 V threshold
vthreshold threshold vss 0.6
eamp out vss threshold in 10
* rail filter, 20.35 uV kT/C
rfilter vdd vf 10k
cfilter vf vss 10p
.ends
vsup vdd_trig 0 1.8
csense in 0 300p
rsource in target 19.2k
xdut in out vdd_trig 0 trigger_standin
vtarget target 0 dc 0.692 ac 1
.control
set vdd_value = 1.8
set vl_value = 0.7
set slope_value = 121527.78
set discharge_value = 5.44010e-6
set vlow = 0.69
op
set point_plot = $curplot
ac lin 1 100 100
set gain_plot = $curplot
noise v(out) vtarget dec 20 1k 10g
set noise_plot = $curplot
.endc
.include ../../bench/jitter_measure.inc
.end
