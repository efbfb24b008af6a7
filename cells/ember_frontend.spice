.subckt ember_frontend VDD VSS BRP BRN OUT VREF PBIAS INP INN
* INP and INN are brought out only as probe points; nothing outside loads them
xbias VDD VSS PBIAS NBIAS ember_bias
xref VDD VSS VREF VREFH ember_ref
xpor VDD VSS PBIAS POR PORB ember_por
xota VDD VSS INP INN OUT PBIAS NBIAS VREF VREFH POR PORB ember_ota
xfb BRP BRN INP INN OUT VREF VDD PBIAS VSS POR PORB ember_fb
.ends
