Operating point of every stacked device of the signal path, follower, clock held in phase 2

.param vref={vdd/2}
.include ../../benches/azbias.spice
.include ../../benches/corebias.spice
vphi1 phi1n 0 {vdd}
vphi2 phi2n 0 0
vsup vdd 0 {vdd}
vref vref 0 {vref}
vinp inp 0 {vref}
xdut vdd 0 inp out out vref phi1n phi2n mtail msink mcn mcp maux mout ntail nsink ncn ncp naux azamp_core
rload out mid 10k
cload out 0 20p
vmid mid 0 {vref}
rhn xdut.hold_n vref 1e12
rrn xdut.ref_n vref 1e12
rhm xdut.hold_m vref 1e12
rrm xdut.ref_m vref 1e12
.option gmin=1e-18

.control
op
* One line a device: current, gm, |Vds|, |Vdsat| and the margin between them
foreach dev xmain.xin.xpair.xa1 xmain.xin.xtail.xa1 xmain.xin.xtail.xr1 xmain.xin.xma.xr1 xmain.xin.xma.xa1 xmain.xload.xa1 xmain.xload.xac1 xmain.xload.xr1 xmain.xload.xrc1 xmain.xcp.xr1 xnull.xin.xpair.xa1 xnull.xin.xtail.xa1 xnull.xin.xtail.xr1 xnull.xin.xma.xr1 xnull.xin.xma.xa1 xnull.xload.xa1 xnull.xload.xac1 xnull.xload.xr1 xnull.xload.xrc1 xnull.xcp.xr1
  let id = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
  let gm = @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
  let vds = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin = vds - vdsat
  echo device $dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
end
foreach dev xmain.xin.xaux.xa1 xmain.xin.xtaux.xa1 xmain.xin.xtaux.xr1 xmain.xsink.xa1 xmain.xsink.xac1 xmain.xsink.xr1 xmain.xsink.xrc1 xmain.xcn.xr1 xnull.xin.xaux.xa1 xnull.xin.xtaux.xa1 xnull.xin.xtaux.xr1 xnull.xsink.xa1 xnull.xsink.xac1 xnull.xsink.xr1 xnull.xsink.xrc1 xnull.xcn.xr1
  let id = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
  let gm = @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
  let vds = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin = vds - vdsat
  echo device $dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
end
foreach dev xdrv.xr1
  let id = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
  let gm = @m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
  let vds = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin = vds - vdsat
  echo device xmain.$dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
end
foreach dev xos.xa1 xos.xr1
  let id = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
  let gm = @m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
  let vds = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin = vds - vdsat
  echo device xmain.$dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
end
.endc
.end
