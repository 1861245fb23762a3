Bias mirrors drawn with narrower fingers than the schematic
===========================================================

Seen
  The first drawing of ``bias`` was DRC clean and matched in LVS, but its
  extraction, at tt with 10 uA into ibias, put vbp at 690 mV against the
  schematic's 642.6 mV. A folding source of the preamplifier (pfet_01v8,
  W = 20 um, four 5 um fingers) driven from that vbp carried 11.2 uA
  instead of 19.5 uA.

Cause
  To end every strip on a supply-tied dummy, the first drawing split N0,
  N1 and N2 into 2.5 um fingers and P1 and P3 into 1.25 um fingers. The
  kit's models are binned by finger width (the project runs ngspice with
  ``ngbehavior=hsa``, under which nf fingers simulate exactly as nf
  separate devices), and a 1.25 um PMOS finger carries about 1.7 times the
  current per um of a 5 um one at the same gate voltage. P1, the diode that
  sets vbp, therefore no longer matched the 5 um fingers of the folding
  sources that it biases. LVS cannot see this, because it merges parallel
  fingers and compares total width.

Fix
  ``design/layout/bias.tcl`` now draws every device with the schematic's
  own finger width and count, and stops if a strip's fingers differ from
  the schematic. N0 and N1 share one strip as dummy, N0, N1, N1, N0, dummy,
  with their drains at the strip's ends, so the end dummies are tied to
  ibias on all three terminals. signoff drops a device only when its
  source, drain and gate share one net, so a dummy with its gate on vss
  and both diffusions on a drain failed LVS as a seventh nfet. At tt the
  extraction now gives ibias, vbn, vbp, vcasp and vcasn within 1 uV of
  the schematic, and the folding source's and the tail's currents within
  0.001 % (ngspice operating point on ``build/extracted/bias.spice``).
