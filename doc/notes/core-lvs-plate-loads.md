# core LVS: ideal plate loads in the schematic

The first full run of the core configuration failed LVS because the schematics of core and ota1 still held the kit's cparasitic as bottom-plate loads (XC2BP, XC2BN, XCBP, XCBN and XCSB). The check treats these as ideal capacitors, which can't be drawn.

They were removed together with the wire loads. The extracted netlist carries the plate and wire capacitance, and only a run with --schematic now sees the core without them.

Before that, LVS had found no rppd at all, because Magic writes rppd without EXTBlock. layout/extblock.py adds the layer over every resistor after Magic has written the GDS.
