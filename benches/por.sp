power-on reset alone, 1 us and 1 ms ramps in three orders

* rails through 0.2 ohm, vref steady from time zero
.param vcc0=0 vcc1=1u vddl0=0 vddl1=1u
Vcc vcc_s 0 pwl(0 0 {vcc0+1p} 0 {vcc1} {vdd})
Rcc vcc_s vcc 0.2
Vdl vddl_s 0 pwl(0 0 {vddl0+1p} 0 {vddl1} {vddl})
Rdl vddl_s vddl 0.2
Vref vref_s 0 1.2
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
    let stop = 2.05m
    let step = 1u
  end
  let t2 = 2*t
  foreach order 1 2 3
    alterparam vcc0=0
    alterparam vcc1=$&t
    alterparam vddl0=0
    alterparam vddl1=$&t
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
    reset
    tran $&step $&stop 0 $&step
    wrdata por_{$ramp_name}_{$order_name}.dat v(vcc) v(vddl) v(rst_n)
    destroy all
  end
end
.endc
.end
