* Estimated wiring of a capacitor bank
.subckt bank_wiring g0p g0n g1p g1n g2p g2n vss

* group nets as the drawn first biquad extracts them, device cells left out: tile plates and tracks
cw_g0p g0p vss 73f
cw_g0n g0n vss 73f
cw_g0 g0p g0n 66f
cw_g1p g1p vss 94f
cw_g1n g1n vss 94f
cw_g1 g1p g1n 89f
cw_g2p g2p vss 161f
cw_g2n g2n vss 161f
cw_g2 g2p g2n 157f
.ends bank_wiring
