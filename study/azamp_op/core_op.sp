Operating point of every device of both amplifiers, follower, clock held in phase 2

.param vref={vdd/2}
.include ../../benches/azbias.spice
.include ../../benches/corebias.spice
vphi1 phi1n 0 {vdd}
vphi2 phi2n 0 0
vsup vdd 0 {vdd}
vref vref 0 {vref}
vinp inp 0 {vref}
xdut vdd 0 inp out out vref phi1n phi2n mtail msink mcp maux mout ntail nsink ncp naux azamp_core
rload out mid 10k
cload out 0 20p
vmid mid 0 {vref}

* HELD NODES
* 1 GOhm moves a held node by under 10 mV at the switches' 150 C leakage, where
* 1 TOhm would let the undriven pair drift off VREF.
rhn xdut.hold_n vref 1e9
rrn xdut.ref_n vref 1e9
rhm xdut.hold_m vref 1e9
rrm xdut.ref_m vref 1e9
.option gmin=1e-18

.control
op
* One finger of every group of fingers that share their nets, dummies left out
set pmos = ( xin.xpair.xa1 xin.xpair.xb1 xin.xtail.xr1 xin.xtail.xa1 xin.xtail.xb1 xin.xma.xr1 xin.xma.xa1 xin.xmb.xr1 xin.xmb.xa1 xload.xr1 xload.xrc1 xload.xa1 xload.xac1 xcp.xr1 )
set nmos = ( xin.xaux.xa1 xin.xaux.xb1 xin.xtaux.xr1 xin.xtaux.xa1 xsink.xr1 xsink.xrc1 xsink.xa1 xsink.xac1 xsink.xb1 xsink.xbc1 )
foreach amp xmain xnull
  foreach dev $pmos
    let id = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
    let gm = @m.xdut.{$amp}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
    let vds = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds])
    let vdsat = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let margin = vds - vdsat
    echo device $amp $dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
  end
  foreach dev $nmos
    let id = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
    let gm = @m.xdut.{$amp}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
    let vds = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds])
    let vdsat = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let margin = vds - vdsat
    echo device $amp $dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
  end
end
foreach dev xdrv.xr1
  let id = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
  let gm = @m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
  let vds = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin = vds - vdsat
  echo device xmain $dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
end
foreach dev xos.xr1 xos.xa1
  let id = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
  let gm = @m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
  let vds = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin = vds - vdsat
  echo device xmain $dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
end

* Cascode gates and the load's input, for the primitives' benches
let main_vc = v(msink)
let main_vcr = v(xdut.xmain.sc)
let main_sg = v(xdut.xmain.sg)
let main_load_in = v(vdd) - v(xdut.xmain.fb)
let main_load_vc = v(vdd) - v(mcp)
let null_vc = v(nsink)
let null_vcr = v(xdut.xnull.sc)
let null_sg = v(xdut.xnull.sg)
let null_load_in = v(vdd) - v(xdut.xnull.fa)
let null_load_vc = v(vdd) - v(ncp)
let scale = v(s)
print scale main_vc main_vcr main_sg main_load_in main_load_vc null_vc null_vcr null_sg null_load_in null_load_vc
.endc
.end
