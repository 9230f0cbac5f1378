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
foreach amp xmain xnull
  foreach dev xpair.xa1 xtail.xa1 xtail.xr1 xda1 xoa1 xload.xa1 xload.xac1 xload.xr1 xload.xrc1 xcp
    let id = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
    let gm = @m.xdut.{$amp}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
    let vds = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds])
    let vdsat = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let margin = vds - vdsat
    echo device {$amp}.{$dev} id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
  end
  foreach dev xaux.xa1 xta1 xtr1 xsink.xa1 xsink.xac1 xsink.xr1 xsink.xrc1 xcn
    let id = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
    let gm = @m.xdut.{$amp}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
    let vds = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds])
    let vdsat = abs(@m.xdut.{$amp}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let margin = vds - vdsat
    echo device {$amp}.{$dev} id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
  end
end
foreach dev xdr1
  let id = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
  let gm = @m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
  let vds = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin = vds - vdsat
  echo device xmain.$dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
end
foreach dev xos1 xor1
  let id = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
  let gm = @m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
  let vds = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xmain.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin = vds - vdsat
  echo device xmain.$dev id_ua $&id gm_us $&gm vds $&vds vdsat $&vdsat margin $&margin
end
.endc
.end
