* body potential held at mid-supply by the patch's reference electrode
vbody body 0 {vdd/2}

* electrodes, 51 kohm parallel 47 nF each
relp ep inp 51k
celp ep inp 47n
reln en inn 51k
celn en inn 47n

* inputs, wire load estimate
cwinp inp 0 1p
cwinn inn 0 1p

* adc sampling load
cloadp outp 0 2p
cloadn outn 0 2p

* range and settle pins from the soc's logic
rrange range_drive range 1k
rsettle settle_drive settle 1k

* thermal voltage at the simulated temperature
but ut 0 v='8.617333e-5*(temper+273.15)'

