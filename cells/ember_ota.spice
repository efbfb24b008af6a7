.subckt ember_ota VDD VSS INP INN OUT PBIAS NBIAS VREF VREFH POR PORB
xcore VDD VSS INP INN OUT PBIAS VG D1 D2 PORB ember_ota_core
xvg VDD VSS VG VG PBIAS NBIAS VREF VREFH ember_ota_vgloop
xservo VDD VSS OUT VREF PBIAS D1 D2 POR ember_ota_servo
.ends
