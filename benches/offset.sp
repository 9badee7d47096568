Coclite input-referred offset, loop closed
.include receiver.spice
Iph 0 pd dc {iavg} ac 1

.control
op
let vout = v(outp) - v(outn)
let vint = v(xdut.xcore.xdcoc.vint)
let supply = v(vdd)
ac lin 1 50meg 50meg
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
.endc
.end
