.subckt lg_core avdd vss vbn vbp vinp vinn eq vcm o1p o1n outp outn
Xinput avdd vss vbn vbp vinp vinn eq o1p o1n vcmfb lg_input
Xstage2 avdd vss o1p o1n vbsink eq outp outn lg_stage2
Xcmfb avdd vss vbn vbp outp outn vcm vcmfb vbsink lg_cmfb
.ends
