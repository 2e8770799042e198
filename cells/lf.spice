* =============================================================================
* lf.spice    passive loop filter, rppd and cap_cmim
* =============================================================================
* R 8 kohm in series with C1 20 pF, C2 2 pF across. Zero near 1 MHz, pole near
* 11 MHz, crossover near 6 MHz with 50 uA and 100 MHz/V at the divided clock.

.subckt lf vctrl vss

* zero resistor
XR1    vctrl  zero   vss    rppd     w=1u    l=30.9u  b=0    $ 7.78 kohm at l=30u typ, scaled to 8 kohm

* integrating capacitor, four plates
XC1a   zero   vss    cap_cmim w=57.5u l=57.5u                $ 3.04 pF at 45 um typ, scaled, 4 x 4.97 pF
XC1b   zero   vss    cap_cmim w=57.5u l=57.5u
XC1c   zero   vss    cap_cmim w=57.5u l=57.5u
XC1d   zero   vss    cap_cmim w=57.5u l=57.5u

* ripple capacitor
XC2    vctrl  vss    cap_cmim w=36.5u l=36.5u                $ 1.95 pF at 36 um typ, scaled to 2 pF

.ends lf
