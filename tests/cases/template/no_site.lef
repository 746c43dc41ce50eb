VERSION 5.8 ;

SITE  IOSite
    CLASS       PAD ;
    SIZE        1.00 BY 180.00 ;
END  IOSite

END LIBRARY
