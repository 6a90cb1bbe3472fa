* cut down to its typical section
.lib tt
.endl tt
