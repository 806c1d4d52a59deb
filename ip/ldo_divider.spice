* Feedback divider, 7 + 5 rhigh units with Cf2
.subckt ldo_divider OUT FB VSS FWD
* RF2 (OUT TO FB)
XR1 OUT N1 VSS rhigh w=5u l=9u b=0  ; 2.5 kohm units of 45 um2 for 3 sigma near 9 mV at the output
XR2 N1 N2 VSS rhigh w=5u l=9u b=0
XR3 N2 N3 VSS rhigh w=5u l=9u b=0
XR4 N3 N4 VSS rhigh w=5u l=9u b=0
XR5 N4 N5 VSS rhigh w=5u l=9u b=0
XR6 N5 N6 VSS rhigh w=5u l=9u b=0
XR7 N6 FB VSS rhigh w=5u l=9u b=0

* RF1 (FB TO VSS)
XR8 FB N8 VSS rhigh w=5u l=9u b=0
XR9 N8 N9 VSS rhigh w=5u l=9u b=0
XR10 N9 N10 VSS rhigh w=5u l=9u b=0
XR11 N10 N11 VSS rhigh w=5u l=9u b=0
XR12 N11 FOOT VSS rhigh w=5u l=9u b=0

* FOOT SWITCH
* FWD low opens the foot, so that a held output in reverse does not feed the divider.
XMF FOOT FWD VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10 ; 16 ohm at tt and 23 ohm at ss_hot with 2.7 V on the gate, under 0.2 % of Rf1

* DUMMIES
* One at each end of the row and one in its centre, around which Rf2 and Rf1 share a centroid
XRD1 VSS VSS VSS rhigh w=5u l=9u b=0
XRD2 VSS VSS VSS rhigh w=5u l=9u b=0
XRD3 VSS VSS VSS rhigh w=5u l=9u b=0

* CF2, TOP PLATE AT FB
XCF1 FB OUT cap_cmim w=40.8u l=40.8u  ; Cf2 5 pF in two 2.5 pF units: p_f 1.2 times the crossover or more over 1.5 to 2.5 uA of bias
XCF2 FB OUT cap_cmim w=40.8u l=40.8u
.ends ldo_divider
