* ==============================================================================
* quantizer.spice  Preamplifiers, delayed clock and the two comparators
* ==============================================================================

.subckt quantizer clk pd pp pn thp thn nbias q_hi q_lo vdda vddd vss

* ------------------------------------------------------------------------------
* Retiming clock
* ------------------------------------------------------------------------------
Xdly     clk  clkd vddd vss clkdly

* ------------------------------------------------------------------------------
* Preamplifiers
* ------------------------------------------------------------------------------
* One small pair on p serves both comparators, so its offset moves both
* thresholds together. The replica sets the spacing, so it has the large pair.
Xpre     pp   pn   ap   an   nbias pd  vdda vss preamp
Xref     thp  thn  rp   rn   nbias pd  vdda vss preamp wpair=96u lpair=6u ngpair=12

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* hi decides (pp - pn) > (thp - thn), lo decides (pp - pn) > (thn - thp)
Xchi     ap   an   rp   rn   clk  clkd pd  q_hi qb_hi vddd vss comparator
Xclo     ap   an   rn   rp   clk  clkd pd  q_lo qb_lo vddd vss comparator

.ends quantizer
