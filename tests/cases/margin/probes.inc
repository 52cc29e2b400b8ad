* the case's loop twice, each broken between its driver side y and network side x:
* probe a has its voltage source's + terminal on the driver side, probe b on the network
* side; both inject their current on the network side
.param pv=0 pi=0
xa ya xa loop
vpa ya xa dc 0 ac {pv}
ipa 0 xa dc 0 ac {pi}
xb yb xb loop
vpb xb yb dc 0 ac {pv}
ipb 0 xb dc 0 ac {pi}
