# ------------------------------------------------------------------------------
# peer_macros.lef    two macros, the first without a SIZE
# ------------------------------------------------------------------------------

MACRO peer_nosize
  CLASS CORE ;
END peer_nosize

MACRO peer_sized
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END peer_sized

END LIBRARY
