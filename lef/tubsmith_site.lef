# tubsmith_site.lef  Site of the tub-smith rows
# Written by gen/lef.tcl from tech/template.tcl; do not edit.
VERSION 5.7 ;

SITE TubSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.500 BY 5.460 ;
END TubSite

END LIBRARY
