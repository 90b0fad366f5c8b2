edkeep
======

edkeep is a library of SEU-tolerant 3.3 V cells for IHP SG13G2, drawn in thick-oxide devices only. The storage element is the BISER cell, in which a C-element with keeper joins a system flip-flop and its scan portion.

.. toctree::
   :maxdepth: 1

   template
   cells/edk_inv_1
   cells/edk_buf_4
   cells/edk_celem_1
   cells/edk_celemt_1
   cells/edk_and2_1
   cells/edk_or2_1
   cells/edk_dlat_1
   cells/edk_dlat2_1
   cells/edk_mux2_1
   cells/edk_tap_1
   cells/edk_biser
   cells/edk_mbiser
   characterisation
   setuphold
   flow
   modes
   layout_checks
   upset
   ratios
   design_review
