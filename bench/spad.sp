* SPAD bench model after the enhanced SPICE description
* (thesis 'Comparison of quenching circuits and SPADs', section 3.2.1).
* This is a bench model of the detector, not part of the IP, so behavioural
* elements are used inside it. The forward-bias and second-breakdown branches
* of the description are left out because the channel never takes the anode
* above the cathode or anywhere near a second breakdown.
*
* monitor reads the avalanche current as 1 V per mA.

.subckt quaspad_spad cathode anode photon monitor vbd=12 rd=5k cj=100f cal=100f ilatch=100u

* capacitors
cj cathode anode {cj}
cal anode 0 {cal}

* avalanche branch: RD in series with the breakdown voltage
vsense cathode a1 0
rd a1 a2 {rd}
vbreak a2 a3 {vbd}
strigger a3 anode armed 0 trigger_switch
wself a3 anode vsense latch_switch

* A photon is a current into photon; R1 turns it into the trigger voltage.
* The trigger only acts while the diode is above breakdown.
r1 photon 0 1k
barm armed 0 v = v(photon) * (v(cathode, anode) > {vbd} ? 1 : 0)

* Self-sustaining latch: held while the avalanche current exceeds ilatch.
hmonitor monitor 0 vsense 1k

.model trigger_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model latch_switch csw it={ilatch} ih=1u ron=1 roff=1e12
.ends quaspad_spad
