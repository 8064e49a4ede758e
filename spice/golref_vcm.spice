* golref common-mode divider

.subckt golref_vcm avdd vss vcm

* upper half, 4 x 30 kohm
* 5 uA through 240 kohm keeps the divider at 6 uW
XRu1 avdd nu1 vss rppd w=0.5e-6 l=57.5e-6 b=0 m=1
XRu2 nu1 nu2 vss rppd w=0.5e-6 l=57.5e-6 b=0 m=1
XRu3 nu2 nu3 vss rppd w=0.5e-6 l=57.5e-6 b=0 m=1
XRu4 nu3 vcm vss rppd w=0.5e-6 l=57.5e-6 b=0 m=1

* lower half, 4 x 30 kohm
XRl1 vcm nl1 vss rppd w=0.5e-6 l=57.5e-6 b=0 m=1
XRl2 nl1 nl2 vss rppd w=0.5e-6 l=57.5e-6 b=0 m=1
XRl3 nl2 nl3 vss rppd w=0.5e-6 l=57.5e-6 b=0 m=1
XRl4 nl3 vss vss rppd w=0.5e-6 l=57.5e-6 b=0 m=1

* kick filter
* The switched CMFB capacitors of both OTAs draw charge from vcm each phase; 2 pF keeps the
* step below 1 mV against the 60 kohm source.
XCf1 vcm vss cap_cmim w=25.8e-6 l=25.8e-6
XCf2 vcm vss cap_cmim w=25.8e-6 l=25.8e-6

.ends golref_vcm
