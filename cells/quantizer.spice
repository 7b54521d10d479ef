* ==============================================================================
* quantizer.spice  Delayed clock and the two threshold comparators
* ==============================================================================

.subckt quantizer clk pd pp pn thp thn q_hi q_lo vddd vss

* ------------------------------------------------------------------------------
* Retiming clock
* ------------------------------------------------------------------------------
Xdly     clk  clkd vddd vss clkdly

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* hi decides (pp - pn) > (thp - thn), lo decides (pp - pn) > (thn - thp)
Xchi     pp   pn   thp  thn  clk  clkd pd  q_hi qb_hi vddd vss comparator
Xclo     pp   pn   thn  thp  clk  clkd pd  q_lo qb_lo vddd vss comparator

.ends quantizer
