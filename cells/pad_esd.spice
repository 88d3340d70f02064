.subckt pad_esd pad vcc gnd
xdvdd vcc pad gnd diodevdd_2kv
xdvss vcc pad gnd diodevss_2kv
xmetal pad gnd cparasitic c=104f   $ pad and bump metal; the two diodes add 46 fF at 1.4 to 1.6 V
.ends pad_esd
