Model records
=============

This page is written by ``doc/records.py`` from the files that ``make model-records``
leaves in ``build/model-records``. At each corner the model bench fits the Verilog-A
model to the extracted core and network, and ``model/sweep.py`` runs
the fitted model at 80% of full scale from 10 kHz to 1 MHz and at 100 kHz from 10% to
120% of full scale, in ranges H, M and L. The transistor figures are from the extracted
core: the thd_h, thd_m and thd_l benches at 100 kHz and the model bench's own
transistor run at 1 MHz.
The model leaves out the follower's distortion and the swing limits at x and z, which
matter most at 100 kHz and at the slow, hot corner, so the tables give both views there.
The own rows compare the two at 1 MHz, where the mirror and the Y port dominate.

tt
--

.. table:: THD in dBc at 80% of full scale, tt

   ====  =======  =============  =======  =============  =======  =============
   kHz   H model  H transistors  M model  M transistors  L model  L transistors
   ====  =======  =============  =======  =============  =======  =============
   10    -60.7                   -60.7                   -61.2                 
   20    -60.3                   -60.5                   -60.9                 
   50    -58.2                   -59.5                   -59.1                 
   100   -54.5    -53.9          -57.0    -56.3          -55.8    -55.3        
   200   -49.4                   -52.7                   -50.9                 
   500   -42.7                   -45.8                   -43.8                 
   1000  -38.5    -38.1          -41.1    -41.2          -39.2    -39.7        
   ====  =======  =============  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, tt

   ===============  =======  =======  =======
   % of full scale  range H  range M  range L
   ===============  =======  =======  =======
   10               -72.7    -74.8    -73.4  
   20               -66.7    -68.8    -67.4  
   40               -60.6    -62.8    -61.5  
   60               -57.0    -59.4    -58.1  
   80               -54.5    -57.0    -55.8  
   90               -53.4    -56.0    -54.8  
   100              -52.4    -55.1    -53.9  
   110              -51.5    -54.2    -53.0  
   120              -50.6    -53.4    -52.1  
   ===============  =======  =======  =======

The model's dynamic range at tt is 56.6 dB, with 5 uA peak as the largest input within -40 dBc and 5.23 nA rms of input noise from 10 kHz to 1 MHz.

ss_hot
------

.. table:: THD in dBc at 80% of full scale, ss_hot

   ====  =======  =============  =======  =============  =======  =============
   kHz   H model  H transistors  M model  M transistors  L model  L transistors
   ====  =======  =============  =======  =============  =======  =============
   10    -58.9                   -58.9                   -59.1                 
   20    -58.5                   -58.7                   -58.9                 
   50    -56.2                   -57.9                   -57.7                 
   100   -52.4    -50.9          -55.8    -53.3          -55.0    -53.0        
   200   -47.5                   -51.9                   -50.5                 
   500   -41.2                   -45.3                   -43.6                 
   1000  -37.3    -36.8          -40.6    -40.1          -38.9    -40.1        
   ====  =======  =============  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, ss_hot

   ===============  =======  =======  =======
   % of full scale  range H  range M  range L
   ===============  =======  =======  =======
   10               -71.2    -74.2    -73.4  
   20               -65.2    -68.2    -67.4  
   40               -59.0    -62.1    -61.3  
   60               -55.3    -58.5    -57.7  
   80               -52.4    -55.8    -55.0  
   90               -51.1    -54.5    -53.7  
   100              -49.9    -53.3    -52.5  
   110              -48.9    -52.2    -51.4  
   120              -48.0    -51.2    -50.3  
   ===============  =======  =======  =======

The model's dynamic range at ss_hot is 55.9 dB, with 5 uA peak as the largest input within -40 dBc and 5.66 nA rms of input noise from 10 kHz to 1 MHz.
