# Zap count on shared rail ports

## What failed

With the counted contact and metal resistance of each stack placed at the core's VDD_ESD and VSS_ESD ports, which both pad networks shared, a positive zap on PADP put 11.6 V in reverse across D2 of PADN at tt (HBM testbench, extracted core, provisional count), and the reverse-diode rows failed at every corner.

## Cause

The core's simulated netlist must match its drawing device for device, so it can hold no resistor, and the count sits at the top level, between a core port and the rail. A count at a shared port lifts that port by the zapped stack's whole contact drop. The other pad's D2 has its cathode on the same port and its anode held near the rail, so it saw that drop in reverse. In silicon each network's contacts lie inside its own network, and the other network's D2 sees only the shared rail.

## Fix

Each network has its own stack-rail ports (VDD_ESDP, VSS_ESDP, VDD_ESDN, VSS_ESDN). The bridges that joined them moved out of the core, and the top level joins the two rails through each network's own counted path (block zap_path). Within one network the count of both diodes still sits at the rail port, so MUP and MDN read more extreme than in silicon by one diode's contact drop. That only drives more current into the junctions that hang on them, which the count test catches as a bypass.
