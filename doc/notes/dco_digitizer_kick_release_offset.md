# dco_digitizer: output stops switching after the kick's release

On the digitizer bench's release test at ss_1v08_85c (en rising at 0.2 ns, kick falling at 1.5 ns, the tank's common mode rising from vss by 0.5 V over 1 ns), the biased digitizer without a boost stopped switching for about 1 ns after the release. Its edges were still 13 ps late (rising) and 16 ps early (falling) 1.5 ns after the release, and within 2 ps only after about 4.5 ns (`build/h2/kx_full`). The coupling caps carried about 0.4 V of the common-mode rise onto both gates, and the replicas could restore them only through their own conductance, about 1 mS against 1 pF on vbp. The PMOS side is the slow one, because the rise pushes current into vbp, which only the replica's fixed sink can remove. A run with the common mode held (`build/h2/kx_noramp`) shifted by 6.3 ps at most from 1 ns after the release, so the ramp, not the start of the bias, was the cause.

A boost window now adds replicas four times (PMOS) and two times (NMOS) stronger at the same density and shorts the gate resistors from kick until about 2.5 ns after its fall. The first boost (`build/h2/kc_full`) left a dip of 0.1 V on vbp when it ended, because the strong PMOS diode's switch opened before its sink's, and had not recovered 1 ns later. Both PMOS-side switches are now driven from one fast buffer, and the NMOS side cuts its source one gate delay after its diode, so each bias node steps in the direction its own replica corrects quickly. The shift 1.5 ns after the release is now at most 2.9 ps at all four corners.
