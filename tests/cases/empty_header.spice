* no models needed
