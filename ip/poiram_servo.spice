* poiram_servo switched-capacitor slope servo
.subckt poiram_servo ramp vrt vctrl samp samp_b sbot sbot_b xfer xfer_b srst srst_b ibias avdd avss

* op-amp
Xamp vrt sum vctrl ibias avdd avss poiram_opamp

* integrating capacitor C1
XC1A sum vctrl cap_cmim w=18.2u l=18.2u   ; 0.5 pF unit, three units match C2 for the 1/3 ratio
XC1B sum vctrl cap_cmim w=18.2u l=18.2u   ; C1 unit
XC1C sum vctrl cap_cmim w=18.2u l=18.2u   ; C1 unit

* sampling capacitor C2
XC2 plate bottom cap_cmim w=18.2u l=18.2u   ; 0.5 pF, MIM bottom plate on the node held at VRT

* Delay the ramp-side switch drive by two slow inverters, so that the bottom-plate switch
* always opens first when samp and sbot fall on the same clock edge.
XIS1N samp_n1 samp avss avss sg13_hv_nmos w=0.5u l=1.5u       ; long L gives about 0.35 ns a stage
XIS1P samp_n1 samp avdd avdd sg13_hv_pmos w=1u l=1.5u         ; twice the NMOS width for a mid-rail threshold
XIS2N samp_d samp_n1 avss avss sg13_hv_nmos w=0.5u l=1.5u     ; second stage
XIS2P samp_d samp_n1 avdd avdd sg13_hv_pmos w=1u l=1.5u       ; second stage
XIB1N sampb_n1 samp_b avss avss sg13_hv_nmos w=0.5u l=1.5u    ; same delay on the complement
XIB1P sampb_n1 samp_b avdd avdd sg13_hv_pmos w=1u l=1.5u      ; same delay on the complement
XIB2N samp_b_d sampb_n1 avss avss sg13_hv_nmos w=0.5u l=1.5u  ; same delay on the complement
XIB2P samp_b_d sampb_n1 avdd avdd sg13_hv_pmos w=1u l=1.5u    ; same delay on the complement

* Delay the transfer switch drive the same way, so that the bottom plate is back on VRT
* before the plate leaves the summing node. The transfer switch's channel charge then
* divides against C2 rather than against the floating plate.
XIX1N xfer_n1 xfer avss avss sg13_hv_nmos w=0.5u l=1.5u       ; as XIS1N
XIX1P xfer_n1 xfer avdd avdd sg13_hv_pmos w=1u l=1.5u         ; as XIS1P
XIX2N xfer_d xfer_n1 avss avss sg13_hv_nmos w=0.5u l=1.5u     ; second stage
XIX2P xfer_d xfer_n1 avdd avdd sg13_hv_pmos w=1u l=1.5u       ; second stage
XIY1N xferb_n1 xfer_b avss avss sg13_hv_nmos w=0.5u l=1.5u    ; same delay on the complement
XIY1P xferb_n1 xfer_b avdd avdd sg13_hv_pmos w=1u l=1.5u      ; same delay on the complement
XIY2N xfer_b_d xferb_n1 avss avss sg13_hv_nmos w=0.5u l=1.5u  ; same delay on the complement
XIY2P xfer_b_d xferb_n1 avdd avdd sg13_hv_pmos w=1u l=1.5u    ; same delay on the complement

* ramp-side sampling switch
XSSN ramp samp_d plate avss sg13_hv_nmos w=0.7u l=0.45u       ; half width halves the charge that the sampling pair leaves on C2
XSSP ramp samp_b_d plate avdd sg13_hv_pmos w=0.5u l=0.45u     ; 5 kOhm with XSSN, 5 ns tracking lag on C2 with XSBN and XSBP

* bottom-plate switch
XSBN bottom sbot vrt avss sg13_hv_nmos w=0.7u l=0.45u         ; same as XSSN, so its charge offsets that of XSSN
XSBP bottom sbot_b vrt avdd sg13_hv_pmos w=0.5u l=0.45u       ; same as XSSP

* transfer switches
XSXN plate xfer_d sum avss sg13_hv_nmos w=0.9u l=0.45u        ; its charge on C1 balances the op-amp offset and the tracking lag
XSXP plate xfer_b_d sum avdd sg13_hv_pmos w=0.9u l=0.45u      ; same as XSXN
XSRN bottom xfer vrt avss sg13_hv_nmos w=0.6u l=0.45u         ; bottom plate back to VRT
XSRP bottom xfer_b vrt avdd sg13_hv_pmos w=0.6u l=0.45u       ; bottom plate back to VRT

* integrator reset
XSIN sum srst vctrl avss sg13_hv_nmos w=1u l=0.45u            ; settles vctrl to VRT within one frame
XSIP sum srst_b vctrl avdd sg13_hv_pmos w=1u l=0.45u          ; conducts over the whole vctrl range
.ends
