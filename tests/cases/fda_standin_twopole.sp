* Two-pole stand-in of fda, set by standin_gm, _r1, _c1, _ro, _rin, _p3, _fn, _rn, _f0, _q and _shift
.subckt fda vdd vss inp inm outp outm vcm cmsp cmsm ibias

* first stage, pole at 1/(r1 c1)
Gfirst vss first inp inm {standin_gm}
Rfirst first vss {standin_r1}
Cfirst first vss {standin_c1}

* Third pole, notch and resonance, each behind a unity buffer so that the
* sections don't load each other. At 1e15 Hz each leaves the loop alone.
Ethird thirdx vss first vss 1
Rthird thirdx third 1k
Cthird third vss {1 / (6.283185307179586 * 1k * standin_p3)}

* notch at standin_fn, a 1 kOhm series resonator with standin_rn of loss behind 1 kOhm
Enotch notchx vss third vss 1
Rnotch notchx notch 1k
Lnotch notch notchl {1k / (6.283185307179586 * standin_fn)}
Cnotch notchl notchr {1 / (6.283185307179586 * 1k * standin_fn)}
Rnotchloss notchr vss {standin_rn}

* resonance at standin_f0 with a Q of standin_q
Eresonance resonancex vss notch vss 1
Rresonance resonancex resonancel 1k
Lresonance resonancel resonance {1k * standin_q / (6.283185307179586 * standin_f0)}
Cresonance resonance vss {1 / (6.283185307179586 * 1k * standin_q * standin_f0)}

* output stage, gain 1 around VCM + standin_shift, its resistance and the 2 pF load make the second pole
Vshift cmref vcm {standin_shift}
Ep drivep cmref resonance vss 0.5
Em drivem cmref resonance vss -0.5
Rop drivep outp {standin_ro}
Rom drivem outm {standin_ro}

* Input resistance loads the outputs through the feedback paths, so a probe
* that injects voltage alone reads a wrong loop gain.
Rin inp inm {standin_rin}

Rbias ibias vss 10k
.ends fda
