*-------------------------------------------------------------------------------
* pga_attenuator.spice    switched 12 dB input attenuator ahead of stage 1
*-------------------------------------------------------------------------------
*
* att high: the bypass switches open and the shunt switch closes, so each side
* sees a series Rs into a shunt Rsh/2 to the differential virtual ground:
*   loss = (2 Rh + Ron) / (2 Rh + Ron + 2 Rs) = 0.2512, that is 12 dB.
* att low: the bypass switches short Rs and the shunt switch opens, so stage 1
* sees the pins through about 14 ohm a side.
*
* Every resistor is the same rppd unit, so the Rs to Rh ratio holds at every
* res corner: the units' heads and bodies move differently over the corners
* (+7.7% against +9.3% from typ to wcs at 0.87 and 3.58 um), which moved the
* loss 0.34 dB with lengths in ratio (design note "Attenuator loss over the
* corners"). Only the shunt switch's Ron, 11% of the shunt, is not a unit.
*
* All three switches are pmos with their nwell on vcm, the stage-1 gate level
* (0.67 to 0.85 V): an nmos driven to vdd has 0.24 V of drive there at slow
* corners, and the nwell on vcm instead of vdd takes the body effect off, which
* brings Ron's spread over the corners from +/-30% to +/-18%.

.subckt pga_attenuator inp inn outp outn shunt_n bypass_n vcm vss

* series Rs, three units in parallel a side: 199 ohm at typ
* 200 ohm keeps the gates' Thevenin resistance with att high at 50 ohm, a pole
* near 2 GHz against the chain's 520 MHz.
xrsp0  inp  outp vss rppd w=2u l=4.35u                   $ unit, 597 ohm, 8.7 um2
xrsp1  inp  outp vss rppd w=2u l=4.35u
xrsp2  inp  outp vss rppd w=2u l=4.35u
xrsn0  inn  outn vss rppd w=2u l=4.35u
xrsn1  inn  outn vss rppd w=2u l=4.35u
xrsn2  inn  outn vss rppd w=2u l=4.35u

* bypass switches, on with att low
* 14 ohm at tt, 18 ohm at ff 85 C: with stage 1's 1.8 pF a pole above 5 GHz,
* so the att-low bandwidth falls about 1%; noise of 14 ohm a side is
* 0.7 nV/rtHz against the channel's 2.3.
xbp    inp  bypass_n outp vcm sg13_lv_pmos w=320u l=0.13u ng=32   $ 10 um fingers
xbn    inn  bypass_n outn vcm sg13_lv_pmos w=320u l=0.13u ng=32

* shunt Rsh, in halves about its switch, so the switch sits at the
* differential virtual ground and carries no signal swing of its own
* Each half is ten units in parallel, 59.7 ohm.
xrhp0  outp mp   vss rppd w=2u l=4.35u
xrhp1  outp mp   vss rppd w=2u l=4.35u
xrhp2  outp mp   vss rppd w=2u l=4.35u
xrhp3  outp mp   vss rppd w=2u l=4.35u
xrhp4  outp mp   vss rppd w=2u l=4.35u
xrhp5  outp mp   vss rppd w=2u l=4.35u
xrhp6  outp mp   vss rppd w=2u l=4.35u
xrhp7  outp mp   vss rppd w=2u l=4.35u
xrhp8  outp mp   vss rppd w=2u l=4.35u
xrhp9  outp mp   vss rppd w=2u l=4.35u
xrhn0  mn   outn vss rppd w=2u l=4.35u
xrhn1  mn   outn vss rppd w=2u l=4.35u
xrhn2  mn   outn vss rppd w=2u l=4.35u
xrhn3  mn   outn vss rppd w=2u l=4.35u
xrhn4  mn   outn vss rppd w=2u l=4.35u
xrhn5  mn   outn vss rppd w=2u l=4.35u
xrhn6  mn   outn vss rppd w=2u l=4.35u
xrhn7  mn   outn vss rppd w=2u l=4.35u
xrhn8  mn   outn vss rppd w=2u l=4.35u
xrhn9  mn   outn vss rppd w=2u l=4.35u

* shunt switch, on with att high
* 15 ohm at tt (12 to 18 ohm over the corners), 11% of the shunt. On the
* block alone the loss spans 11.78 to 12.17 dB over the channel's corners at
* 320 um, 11.95 to 12.28 at 400 um and 12.08 to 12.36 at 480 um: 360 um
* centres the window, and a wider switch narrows the spread only slowly.
xsw    mp   shunt_n mn  vcm sg13_lv_pmos w=360u l=0.13u ng=36   $ 10 um fingers

.ends pga_attenuator
