* dac_mode: the DAC's gate line GD at a change of mode
.include ../../ip/ribvane.sp
* supply, mode and code
* LP rises at 20 us and falls at 30 us, with 10 ns edges; code +31 runs every unit.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0
Vlp lp 0 pwl(0 0 20u 0 20.01u {vdd} 30u {vdd} 30.01u 0)
Vhi hi 0 pwl(0 0 10u {vdd})
* the follower at 0.3 V
* The DAC's 10 kOhm source, 10 kOhm and 30 pF on OUT.
Vsrc src 0 0.3
Rsrc src inp 10k
Xdut vdd 0 inp out out pd hi hi hi hi hi hi lp ribvane
RL out 0 10k
CL out 0 30p
.option reltol=1e-5
.control
save v(xdut.xinput.xdac.gd) v(out)
tran 2n 40u
let gd = v(xdut.xinput.xdac.gd)
* GD's level before each edge, and its largest distance from it within the 10 us after
meas tran g1 find gd at=19.9u
meas tran g2 find gd at=29.9u
meas tran g3 find gd at=39.9u
meas tran hi1 max gd from=20u to=29.9u
meas tran lo1 min gd from=20u to=29.9u
meas tran hi2 max gd from=30u to=39.9u
meas tran lo2 min gd from=30u to=39.9u
let up1 = (hi1 - g1)*1e3
let dn1 = (g1 - lo1)*1e3
let up2 = (hi2 - g2)*1e3
let dn2 = (g2 - lo2)*1e3
let gd_lp_mv = (g2 - g1)*1e3
let gd_fs_mv = (g3 - g2)*1e3
echo "to low power: GD up $&up1 mV, down $&dn1 mV, level moved $&gd_lp_mv mV"
echo "to full speed: GD up $&up2 mV, down $&dn2 mV, level moved $&gd_fs_mv mV"
let gd_move_mv = up1
if dn1 > gd_move_mv
  let gd_move_mv = dn1
end
if up2 > gd_move_mv
  let gd_move_mv = up2
end
if dn2 > gd_move_mv
  let gd_move_mv = dn2
end
let gd_v = g1
print gd_v
print gd_move_mv
.endc
.end
