* IBD mirror of the benches
* 1 : 1 lv PMOS mirror on VCC, 80 um / 2 um in 8 fingers a side, that stands for the bias block
* feeding the driver on a chip. Its reference draws an ideal 100 uA from a supply of its own at
* VCC's level, so VCC carries the output current and not the reference's.
.subckt ibd_mirror VCC OUT
XPMIRROR MIRROR MIRROR VMIRROR VMIRROR sg13_lv_pmos w=80u l=2u ng=8 m=1
XPFEED OUT MIRROR VCC VCC sg13_lv_pmos w=80u l=2u ng=8 m=1
IREFERENCE MIRROR 0 100u
VMIRROR VMIRROR 0 DC {vcc}
.ends ibd_mirror
