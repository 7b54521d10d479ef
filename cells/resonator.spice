* ==============================================================================
* resonator.spice  Resonator resistors from p back to the virtual grounds
* ==============================================================================
* Each side of p feeds the opposite virtual ground, which closes a negative loop
* around the two integrators and moves the NTF zero at DC into the band. 300 kohm
* per side from scripts/loop_design.py --centre, in eight segments so that the
* distributed RC shows in the response. The resistor only sets a ratio against
* Rin and R3, so rppd tracks them over the corners.

.subckt resonator pp pn vgp vgn vss

* ------------------------------------------------------------------ p side to the n virtual ground
XRRP1  pp     rp1    vss rppd w=0.5u l=109.20u
XRRP2  rp1    rp2    vss rppd w=0.5u l=109.20u
XRRP3  rp2    rp3    vss rppd w=0.5u l=109.20u
XRRP4  rp3    rp4    vss rppd w=0.5u l=109.20u
XRRP5  rp4    rp5    vss rppd w=0.5u l=109.20u
XRRP6  rp5    rp6    vss rppd w=0.5u l=109.20u
XRRP7  rp6    rp7    vss rppd w=0.5u l=109.20u
XRRP8  rp7    vgn    vss rppd w=0.5u l=109.20u

* ------------------------------------------------------------------ n side to the p virtual ground
XRRN1  pn     rn1    vss rppd w=0.5u l=109.20u
XRRN2  rn1    rn2    vss rppd w=0.5u l=109.20u
XRRN3  rn2    rn3    vss rppd w=0.5u l=109.20u
XRRN4  rn3    rn4    vss rppd w=0.5u l=109.20u
XRRN5  rn4    rn5    vss rppd w=0.5u l=109.20u
XRRN6  rn5    rn6    vss rppd w=0.5u l=109.20u
XRRN7  rn6    rn7    vss rppd w=0.5u l=109.20u
XRRN8  rn7    vgp    vss rppd w=0.5u l=109.20u

* ------------------------------------------------------------------ wire loads
* The runs to the virtual grounds cross from the passive integrator to the OTA
XCWp   pp   vss  cparasitic c=5f
XCWn   pn   vss  cparasitic c=5f
XCWgp  vgp  vss  cparasitic c=10f
XCWgn  vgn  vss  cparasitic c=10f

.ends resonator
