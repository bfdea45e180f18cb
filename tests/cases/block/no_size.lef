# ------------------------------------------------------------------------------
# no_size.lef    site without a size, a test case
# ------------------------------------------------------------------------------
VERSION 5.8 ;

SITE adroit_site
  CLASS CORE ;
  SYMMETRY Y ;
END adroit_site

END LIBRARY
