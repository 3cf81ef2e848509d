* CMFB FOLLOWER
* Holds a CMFB control node at vbref plus the output common mode less VCM,
* the level the switched-capacitor CMFB settles it to, for .op, .ac and
* .noise. The path is noiseless so it adds nothing at low frequency. The
* benches set voffset to the transient's residue (charge injection of the
* refresh switches), so the operating point lands on the settled transient.
.subckt cmfb_follower CMC OUTP OUTN VBREF VCM r=1meg
bfollow level 0 v = v(vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
voffset shifted level 0
rfollow CMC shifted {r} noisy=0
.ends cmfb_follower
