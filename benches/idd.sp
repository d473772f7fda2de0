* vco12 idd: supply current of the whole circuit while running
* ------------------------------------------------------------------------------
* idd.sp  VDD pin plus reference current, running
* ------------------------------------------------------------------------------

.param code = 3
.param vtune = 0.55
.param en_low = 0
.param en_on = 0.5n
.param test_on = 1u
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
save outp outn i(vdd)
tran 1p 16n 10n

* average over 48 whole periods; iref is drawn from the vdd source
let diff = v(outp) - v(outn)
meas tran t_first when diff=0 rise=2
meas tran t_last  when diff=0 rise=50
if t_last gt t_first
  meas tran i_avg avg i(vdd) from=$&t_first to=$&t_last
  let total_ma = -i_avg * 1000
  echo "total_ma = $&total_ma"
else
  echo "idd: no oscillation measured"
end
.endc
.end
