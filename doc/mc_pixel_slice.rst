Mantissa comparator offset over mismatch samples
================================================

``make mc BLOCK=pixel_slice N=200`` ran the ``offset`` bench on the extracted netlist of
``mant_comp`` (``build/extracted/mant_comp.spice``)
at commit 9fd327d, with the kit's ``mos_tt_mismatch`` models at
27 C and 2.25 V, one ngspice run and one folder a sample, seeds 1 to 200.

The figures of the 200 samples that ran are listed below.

==========  ==========  ==========  ==========  ==========
Figure      Mean (mV)   Sigma (mV)  Least (mV)  Most (mV)
==========  ==========  ==========  ==========  ==========
vos_mv         -17.530       1.770     -22.232     -13.486
lag_mv         -17.654       0.187     -18.252     -17.140
==========  ==========  ==========  ==========  ==========

.. image:: mc_pixel_slice.png
