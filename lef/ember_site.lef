# Written by `python -m ember.views` from ember/template.py; do not edit.
VERSION 5.8 ;

SITE EmberSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END EmberSite

END LIBRARY
