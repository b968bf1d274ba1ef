* rf_column_wire: one column's share of the array wires, for a column simulated from its schematic
.subckt rf_column_wire WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL WBLB RBL WE PRE_N STROBE VSS
* Values are the wiring of the drawn column as extracted (make layout-caps), rounded up.

* wordlines and controls
XW0 WWL0 VSS cparasitic c=1.5f
XW1 WWL1 VSS cparasitic c=1.5f
XW2 WWL2 VSS cparasitic c=1.5f
XW3 WWL3 VSS cparasitic c=1.5f
XW4 WWL4 VSS cparasitic c=1.5f
XW5 WWL5 VSS cparasitic c=1.5f
XW6 WWL6 VSS cparasitic c=1.5f
XW7 WWL7 VSS cparasitic c=1.5f
XW8 WWL8 VSS cparasitic c=1.5f
XW9 WWL9 VSS cparasitic c=1.5f
XW10 WWL10 VSS cparasitic c=1.5f
XW11 WWL11 VSS cparasitic c=1.5f
XW12 WWL12 VSS cparasitic c=1.5f
XW13 WWL13 VSS cparasitic c=1.5f
XW14 WWL14 VSS cparasitic c=1.5f
XW15 WWL15 VSS cparasitic c=1.5f
XR0 RWL0 VSS cparasitic c=1.2f
XR1 RWL1 VSS cparasitic c=1.2f
XR2 RWL2 VSS cparasitic c=1.2f
XR3 RWL3 VSS cparasitic c=1.2f
XR4 RWL4 VSS cparasitic c=1.2f
XR5 RWL5 VSS cparasitic c=1.2f
XR6 RWL6 VSS cparasitic c=1.2f
XR7 RWL7 VSS cparasitic c=1.2f
XR8 RWL8 VSS cparasitic c=1.2f
XR9 RWL9 VSS cparasitic c=1.2f
XR10 RWL10 VSS cparasitic c=1.2f
XR11 RWL11 VSS cparasitic c=1.2f
XR12 RWL12 VSS cparasitic c=1.2f
XR13 RWL13 VSS cparasitic c=1.2f
XR14 RWL14 VSS cparasitic c=1.2f
XR15 RWL15 VSS cparasitic c=1.2f
XWE WE VSS cparasitic c=1.3f
XPRE PRE_N VSS cparasitic c=1f
XSTR STROBE VSS cparasitic c=1f

* bitlines
XWBL WBL VSS cparasitic c=18.5f
XWBLB WBLB VSS cparasitic c=8f
XRBL RBL VSS cparasitic c=17f
.ends rf_column_wire
