* AC reference of the loop decks named _ref, added to loop.spice
* A second core on its own rail, trimmed by bench sources in the final state (half leg on),
* gives the best code by AC at the same corner. It is quiet during the transient, but its
* devices are solved at every step: loop_868 at tt takes about 20 min without it and over
* 30 min with it, so the decks that CI runs leave it out.
* Under mismatch it draws its own sample, not the main core's, so its code is only the
* best code of the loop's core in a run without mismatch.
vddr vddr 0 {vdd}
iref_ac vddr ibias_ac 10u
xbias_ac vddr vss ibias_ac vddr vcm_ac vbsf_ac vbn_ac vbmux_ac vref_ac vddr vddr vddr bias
xcore_ac vddr vss vcm_ac vbsf_ac vbn_ac lo_ac_p lo_ac_n ip_ac in_ac qp_ac qn_ac r0 r1 r2 r3 r4 r5 vddr iq_core
vlo_ac_p lo_ac_sp 0 dc 0 ac 0.5
vlo_ac_n lo_ac_sn 0 dc 0 ac 0.5 180
rlo_ac_p lo_ac_sp lo_ac_p 50
rlo_ac_n lo_ac_sn lo_ac_n 50
xload_ac_ip ip_ac vss mixer_load
xload_ac_in in_ac vss mixer_load
xload_ac_qp qp_ac vss mixer_load
xload_ac_qn qn_ac vss mixer_load
* Detector taps of the main outputs, as plain capacitors on the reference
ctap_ac_ip ip_ac vss 25f
ctap_ac_in in_ac vss 25f
ctap_ac_qp qp_ac vss 25f
ctap_ac_qn qn_ac vss 25f
vt0 r0 0 0
vt1 r1 0 0
vt2 r2 0 0
vt3 r3 0 0
vt4 r4 0 0
vt5 r5 0 0
