* Reverse blocking: well node, local rail and reverse flag
.subckt ldo_reverse VIN VSS VOUT GATE VB RAIL FWD
* COMPARATOR
* A common-gate comparator powered from VB. MCA sits at VIN, MCB at VOUT, and the sinks match.
* While forward, MLB doubles the sink at NB, so MCB outruns it once VOUT is within n Vt ln(4),
* about 40 mV, of VIN. In reverse MLB lets go, which holds the flag until VIN is about 20 mV
* further above VOUT. Every node is driven in both states, which the simulator needs.
XMCA NA NA VIN VB sg13_hv_pmos w=10u l=1u ng=2         ; wide, so the pair stays in weak inversion even with the sinks at a few uA
XMCB NB NA VOUT VB sg13_hv_pmos w=80u l=1u ng=16     ; eight times MCA
XMSA NA VOUT VSS VSS sg13_hv_nmos w=0.3u l=40u       ; gated by VOUT, so off in shutdown and at start-up, 0.1 uA at 1.2 V
XMSB NB VOUT VSS VSS sg13_hv_nmos w=0.3u l=40u
XCNA NA VIN cap_cmim w=7u l=7u                    ; NA follows a falling VIN while the sinks are weak
XCNB NB VSS cap_cmim w=7u l=7u                    ; forward by default on a supply ramp
XMLB NB FWDB VSS VSS sg13_hv_nmos w=0.3u l=40u      ; also holds NB low against the well's coupling on a supply ramp

* FLAGS
* FWDB is high at VB forward and low in reverse, REV is its inverse, and FWD copies FWDB in the
* VIN domain for the NMOS switches, so that it follows VIN from the first volt of a supply ramp.
XMP1 FWDB NB VB VB sg13_hv_pmos w=1u l=2u            ; long, so NB in mid-rail draws little from VB
XMN1 FWDB NB VSS VSS sg13_hv_nmos w=1u l=2u
XMP2 REV FWDB VB VB sg13_hv_pmos w=1u l=2u
XMN2 REV FWDB VSS VSS sg13_hv_nmos w=1u l=2u
XCFWD FWDB VB cap_cmim w=5u l=5u                  ; FWDB follows VB and REV stays low on a supply ramp, so the
XCREV REV VSS cap_cmim w=25u l=25u                 ; rail and well switches are on before the NMOS are up
XMP3 FWD REV VIN VB sg13_hv_pmos w=4u l=0.5u           ; drives the divider feet and the discharge switch
XMN3 FWD REV VSS VSS sg13_hv_nmos w=2u l=0.5u

* WELL NODE
XMWI VB REV VIN VB sg13_hv_pmos w=40u l=0.5u ng=4
XMWO VB FWDB VOUT VB sg13_hv_pmos w=8u l=1u ng=2     ; holds VB at VOUT in reverse against the flag logic; leaks into a discharged VOUT hot

* LOCAL RAIL OF THE GATE PULL-UPS
XMRL RAIL REV VIN VB sg13_hv_pmos w=64u l=0.5u ng=8

* REVERSE STATE
* Nothing here holds EAOUT. With the feet open, FB sits at VOUT above VREF, so an EA that has a
* supply turns M6 off itself. A pull-down of EAOUT on REV had been here; reverse_current and
* handover were met without it on the schematic at the five corners, and it had trapped the
* simulator's operating point (design note on operating points).
XMGP GATE FWDB VOUT VB sg13_hv_pmos w=32u l=0.5u ng=4   ; gate to VOUT, so the pass device is off from its drain side
.ends ldo_reverse
