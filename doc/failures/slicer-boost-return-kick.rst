Boost return kicked the inputs at another phase's sampling edge
===============================================================

The first tail-boost driver was an inverter on clk, so the boost node rose
at every clk fall while the tail switch, whose source sat below ground, was
still conducting. The step reached the held input-pair drains, which differ
with the decision, and from them the shared inputs. With 50% duty the clk
fall of one slicer is the sampling edge of the slicer two phases on, and
the decision-dependent kick there was 12 mV.

The boost node is now driven by a NOR of clk and a twice-inverted clk, so
it rises only once the tail switch is off, and the cap is emptied through
a switch on the inverted clock. Together with the cross-coupled
neutralization devices on the drains, the kick fell to 1.7 to 3.0 mV.
