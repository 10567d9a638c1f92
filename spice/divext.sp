.subckt divext ext modout modinb vdd vss

* modinb = not(modout or not ext): with ext low the third cell sees modin high and ends the chain
Nextb1 extb ext vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ static select, smallest device
Nextb2 extb ext vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nnor1 nor1 modout vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ series pull-up, twice the pull-down
Nnor2 modinb extb nor1 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nnor3 modinb modout vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ one nor input in the third cell
Nnor4 modinb extb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* WIRE
Cextb extb vss {0.15f*wirescale}
.ends divext
