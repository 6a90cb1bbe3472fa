tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
