.subckt umbrid VIN VSS VOUT VREF TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0 TRIM_D2 TRIM_D1 TRIM_D0 VDD18 DET EN READY
XCORE VIN VSS VOUT VOUT VREF TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0 TRIM_D2 TRIM_D1 TRIM_D0 VDD18 DET EN READY umbrid_core
.ends

* the divider's own line from the VOUT pad, opened by the loop and headroom benches
.subckt umbrid_core VIN VSS VOUT VOUT_SENSE VREF TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0 TRIM_D2 TRIM_D1 TRIM_D0 VDD18 DET EN READY
XLEVELUP VIN VSS VDD18 EN EN_HV EN_HV_B umbrid_levelup
XBIAS VIN VSS EN_HV EN_HV_B IBOTA IBBUF IBDET IBRAIL IBLIM IBSS umbrid_bias
XOTA VIN VSS VREF SS FB IBOTA OTA_OUT umbrid_ota
XBUFFER VIN VSS PASS_RUN OTA_OUT GATE IBBUF VOUT WELL umbrid_buffer
XPASS VIN_ARRAY GATE DRAIN SENSE ILIM WELL umbrid_pass
XDIVIDER VIN VSS VOUT_SENSE FB VREF IBRAIL TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0 umbrid_divider
XDETECTOR VIN VSS VDD18 SENSE VREF IBDET TRIM_D2 TRIM_D1 TRIM_D0 READY_HV_B DET umbrid_detector
XLIMIT VIN VSS VREF ILIM IBLIM OTA_OUT GATE WELL umbrid_limit
XSOFTSTART VIN VSS VDD18 VREF FB IBSS EN_HV EN_HV_B SS READY PASS_RUN READY_HV_B umbrid_softstart

* estimated wire loads
* supply and output straps to the pass array's buses, sized for 80 mA
RWIREVIN VIN VIN_ARRAY 0.05
RWIREOUT DRAIN VOUT 0.05
* gate route from the buffer to the array's port; the array's own gate grid is extracted
CWIREGATE GATE VSS 20f
CWIREWELL WELL VSS 20f
CWIREOTA OTA_OUT VSS 15f
CWIREFB FB VSS 20f
CWIRESENSE SENSE VSS 60f
CWIREBIAS1 IBOTA VSS 20f
CWIREBIAS2 IBBUF VSS 40f
CWIREBIAS3 IBDET VSS 40f
CWIREBIAS4 IBRAIL VSS 30f
CWIREBIAS5 IBLIM VSS 40f
CWIREILIM ILIM VSS 40f
CWIREEN EN_HV VSS 30f
CWIREENB EN_HV_B VSS 30f
CWIREBIAS6 IBSS VSS 30f
CWIRESS SS VSS 30f
CWIRERUN PASS_RUN VSS 30f
CWIREREADY READY_HV_B VSS 30f
.ends
