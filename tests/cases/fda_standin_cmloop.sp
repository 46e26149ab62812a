* Stand-in of fda with a common-mode loop, set by standin_a0, _p1, _p2, _f0, _p3, _ro, _sign, _fn and _rn
.subckt fda vdd vss inp inm outp outm vcm cmsp cmsm ibias

* differential path, one pole, unity crossing near 160 MHz
Gfirst vss first inp inm 10m
Rfirst first vss 1meg
Cfirst first vss 10p

* Averaging resistors of 200 kOhm each. The capacitor on the sense node
* makes a pole at standin_p3 in the common mode.
Rsp cmsp sense 200k
Rsm cmsm sense 200k
Csense sense vss {1 / (6.283185307179586 * 100k * standin_p3)}

* Error stage, DC gain standin_a0 with a pole at standin_p1, then a pole at
* standin_p2 whose capacitor resonates with an inductor at standin_f0 (far
* out it leaves the pole alone, below p2 it peaks with a Q of p2 / f0).
* standin_sign = -1 makes the loop regenerative.
Gerror vss error sense vcm {standin_sign * standin_a0 / 1meg}
Rerror error vss 1meg
Cerror error vss {1 / (6.283185307179586 * 1meg * standin_p1)}
Esecond secondx vss error vss 1
Rsecond secondx secondl 1k
Lsecond secondl second {6.283185307179586 * 1k * standin_p2 / (6.283185307179586 * standin_f0) ** 2}
Csecond second vss {1 / (6.283185307179586 * 1k * standin_p2)}

* A notch at standin_fn: a series resonator of 2 kOhm characteristic
* impedance and standin_rn of loss from the pole's node to vss. At its
* centre the node falls to about rn / (1k + rn); far out it leaves the node
* alone.
Lnotch second notchl {2k / (6.283185307179586 * standin_fn)}
Cnotch notchl notchr {1 / (6.283185307179586 * 2k * standin_fn)}
Rnotch notchr vss {standin_rn}

* Outputs: the loop's correction around a fixed mid supply, plus half the
* difference, each through standin_ro into the bench's 2 pF load. VCM
* reaches the outputs only through the error stage, as in the amplifier.
Vmid mid vss {vdd / 2}
Ecmp cmp mid second vss -1
Edrivep drivep cmp first vss 0.5
Edrivem drivem cmp first vss -0.5
Rop drivep outp {standin_ro}
Rom drivem outm {standin_ro}

Rbias ibias vss 10k
.ends fda
