VERSION 5.7 ;
MACRO ogee__inv_1
  CLASS CORE ;
END ogee__inv_1
