.. ----------------------------------------------------------------------------
.. cell_routes.rst    the layout route that made each cell
.. ----------------------------------------------------------------------------

===========
Cell routes
===========

Every cell's layout comes from its Python description in adroit/cells, assembled from the
AdroitPrimitives PCells with klayout.db. lclayout with the project's own technology file is the
second route of the plan. It has not been tried on any cell yet, and signoff/pending lists it.

1. Routes
---------

The table below gives the route of each cell and whether lclayout was tried.

================  ==========  =================
cell              route       lclayout
================  ==========  =================
ad_inv_1          klayout.db  not tried
ad_tap            klayout.db  not tried
ad_fill_1         klayout.db  not tried
ad_dlhq_1         klayout.db  not tried
ad_icg_1          klayout.db  not tried
ad_lector_and2_1  klayout.db  not tried
ad_dff_1          klayout.db  not tried
================  ==========  =================
