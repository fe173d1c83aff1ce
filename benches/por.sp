power-on reset alone, 1 us and 1 ms ramps in five orders

* rails through 0.2 ohm, vref behind 10 ohm, steady from time zero
* unless an order ramps it with the rails or after them
.param vcc0=0 vcc1=1u vddl0=0 vddl1=1u vref0=0 vref1=1p
Vcc vcc_s 0 pwl(0 0 {vcc0+1p} 0 {vcc1} {vdd})
Rcc vcc_s vcc 0.2
Vdl vddl_s 0 pwl(0 0 {vddl0+1p} 0 {vddl1} {vddl})
Rdl vddl_s vddl 0.2
Vref vref_s 0 pwl(0 0 {vref0+1p} 0 {vref1} 1.2)
Rref vref_s vref 10

X1 vcc vddl vref rst_n 0 por

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
foreach ramp 1 2
  if $ramp = 1
    set ramp_name = fast
    let t = 1u
    let stop = 4u
    let step = 2n
  else
    set ramp_name = slow
    let t = 1m
    let stop = 2.6m
    let step = 1u
  end
  let t2 = 2*t
  let t3 = 2.5*t
  foreach order 1 2 3 4 5
    alterparam vcc0=0
    alterparam vcc1=$&t
    alterparam vddl0=0
    alterparam vddl1=$&t
    alterparam vref0=0
    alterparam vref1=1p
    set order_name = together
    if $order = 2
      set order_name = vcc_first
      alterparam vddl0=$&t
      alterparam vddl1=$&t2
    end
    if $order = 3
      set order_name = vddl_first
      alterparam vcc0=$&t
      alterparam vcc1=$&t2
    end
    if $order = 4
      set order_name = vref_with_rails
      alterparam vref1=$&t
    end
    if $order = 5
      set order_name = vref_late
      alterparam vref0=$&t2
      alterparam vref1=$&t3
    end
    reset
    tran $&step $&stop 0 $&step
    wrdata por_{$ramp_name}_{$order_name}.dat v(vcc) v(vddl) v(rst_n) v(vref)
    destroy all
  end
end
.endc
.end
