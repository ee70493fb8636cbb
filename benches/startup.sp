bias start-up, fast and slow supply ramps

.param tfast=1u tslow=20u
Vfast vddf 0 PWL(0 0 1u 0 {1u+tfast} {vdd})
Vslow vdds 0 PWL(0 0 1u 0 {1u+tslow} {vdd})
Xfast vddf 0 vbgf vcmf vpivf nbf pbf npf bias
Xslow vdds 0 vbgs vcms vpivs nbs pbs nps bias

* mirror loads standing in for the consumers
XLf1 vddf nbf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLf2 0 pbf vddf vddf sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLs1 vdds nbs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLs2 0 pbs vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmf vddf npdf 0
XLf3 npdf npf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vms vdds npds 0
XLs3 npds nps 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vbgf) v(vbgs) i(Vmf) i(Vms)
tran 20n 60u uic

* settled value, then the last time outside a 5 % band
meas tran vbg_fast FIND v(vbgf) AT=59u
meas tran vbg_slow FIND v(vbgs) AT=59u
let outf = abs(v(vbgf) - vbg_fast) gt 0.05*vbg_fast
let outs = abs(v(vbgs) - vbg_slow) gt 0.05*vbg_slow
let lastf = vecmax(time*outf)
let lasts = vecmax(time*outs)
let tf = max(lastf - 2u, 0) * 1e6
let ts = max(lasts - 21u, 0) * 1e6
echo "time_us = $&tf"
echo "time_us = $&ts"

* np, the current of a unit sink, since its gate voltage moves little
meas tran np_fast FIND i(Vmf) AT=59u
meas tran np_slow FIND i(Vms) AT=59u
let noutf = abs(i(Vmf) - np_fast) gt abs(0.05*np_fast)
let nouts = abs(i(Vms) - np_slow) gt abs(0.05*np_slow)
let nlastf = vecmax(time*noutf)
let nlasts = vecmax(time*nouts)
let ntf = max(nlastf - 2u, 0) * 1e6
let nts = max(nlasts - 21u, 0) * 1e6
echo "time_us = $&ntf"
echo "time_us = $&nts"
echo "vbg_v = $&vbg_fast"
echo "vbg_v = $&vbg_slow"
let npuf = np_fast*1e6
let npus = np_slow*1e6
echo "np_ua = $&npuf"
echo "np_ua = $&npus"
.endc
.end
