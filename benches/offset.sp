Coclite input-referred offset, loop closed
* The ac solves its own operating point. Started from nothing, it can land on
* a state that the op did not (at rate 1, 55 uA, tt sample 20 of 30: LA1 at
* 2 mA a device and LA2 off), and the offset would divide the op's output by
* the gain of another state. The runner starts both from the operating-point
* bench's node voltages, and the stage currents below must agree.
.include receiver.spice
Iph 0 pd dc {iavg} ac 1

.control
op
let stages_op = @n.xdut.xcore.xla1.xm1.nsg13_lv_nmos[ids]
let stages_op = stages_op + @n.xdut.xcore.xla1.xm2.nsg13_lv_nmos[ids]
let stages_op = stages_op + @n.xdut.xcore.xla2.xm1.nsg13_lv_nmos[ids]
let stages_op = stages_op + @n.xdut.xcore.xla2.xm2.nsg13_lv_nmos[ids]
let stages_op = stages_op + @n.xdut.xcore.xbuf.xm1.nsg13_lv_nmos[ids]
let stages_op = stages_op + @n.xdut.xcore.xbuf.xm2.nsg13_lv_nmos[ids]
let vout = v(outp) - v(outn)
let vint = v(xdut.xcore.xdcoc.vint)
let supply = v(vdd)
ac lin 1 50meg 50meg
let stages_ac = @n.xdut.xcore.xla1.xm1.nsg13_lv_nmos[ids]
let stages_ac = stages_ac + @n.xdut.xcore.xla1.xm2.nsg13_lv_nmos[ids]
let stages_ac = stages_ac + @n.xdut.xcore.xla2.xm1.nsg13_lv_nmos[ids]
let stages_ac = stages_ac + @n.xdut.xcore.xla2.xm2.nsg13_lv_nmos[ids]
let stages_ac = stages_ac + @n.xdut.xcore.xbuf.xm1.nsg13_lv_nmos[ids]
let stages_ac = stages_ac + @n.xdut.xcore.xbuf.xm2.nsg13_lv_nmos[ids]
let current_ratio = stages_ac / op1.stages_op
let zmid = mag(v(outp) - v(outn))
let ioffset_ua = abs(op1.vout) / zmid * 1e6
let signed_ua = op1.vout / zmid * 1e6
let to_low = op1.vint
let to_high = op1.supply - op1.vint
if to_low < to_high
  let vint_margin_mv = 1e3 * to_low
else
  let vint_margin_mv = 1e3 * to_high
end
echo "ioffset_ua = $&ioffset_ua"
echo "offset_signed_ua = $&signed_ua"
echo "vint_v = $&op1.vint"
echo "vint_margin_mv = $&vint_margin_mv"
echo "ac_op_current_ratio = $&current_ratio"
.endc
.end
