.subckt coil a b l=1n q=10 rdc=0.1
* The loss at 2.44 GHz is 2 pi f l / q, as the coil's data gives it, but only rdc carries the dc
* current. The rest sits in rskin across lskin, with its corner at 1.22 GHz, so the loss falls
* towards rdc below the band and rises about as the square root of frequency through it, as skin
* effect does. lcoil is shortened by lskin's share, so the coil reads l at 2.44 GHz alone.
* Below the band it reads up to l + 2 rac / (2 pi 2.44 GHz) (Lg 6.33, Ld 2.63, Ls 0.894 nH), and
* l is a part's inductance at 2.44 GHz, not its nominal value, which self-resonance makes lower.
.param rac={2*3.14159265*2.44e9*l/q - rdc}
rwire a inner {rdc}
lcoil inner skin {l - 0.5*rac/(2*3.14159265*2.44e9)}
rskin skin b {1.25*rac}
lskin skin b {2.5*rac/(2*3.14159265*2.44e9)}
.ends coil
