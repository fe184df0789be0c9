* Generates grid_case.txt for the measure.grid command-line test:
* the ideal product on the full 21 x 21 grid with +0.15 uA injected at (7, -3) uA,
* so err_pct_fs = 3, worst at (7, -3). Run here: ngspice -b grid_case.cir
* Nodes carry 1 V per uA (1 Meg loads) so that ngspice's 1 uV vntol cannot
* stop Newton on the injected step before it takes effect.
iix 0 nx dc 0
rx nx 0 1meg
iiy 0 ny dc 0
ry ny 0 1meg
bt 0 nt i = 1e-6*(v(nx)*v(ny)/20 + ((v(nx) > 6.5) && (v(nx) < 7.5) && (v(ny) > -3.5) && (v(ny) < -2.5) ? 0.15 : 0))
rt nt 0 1meg
.control
set wr_singlescale
set wr_vecnames
dc iix -10u 10u 1u iiy -10u 10u 1u
let ix = v(nx)*1e-6
let iy = v(ny)*1e-6
let iterm = v(nt)*1e-6
let vix = 0.9 + 0.01*v(nx)
let viy = 0.8 - 0.005*v(ny)
let vibias = 0.7 + 0*v(nx)
wrdata grid_case.txt ix iy iterm vix viy vibias
.endc
.end
