Model records
=============

This page is written by ``doc/records.py`` from the files that ``make model-records``
leaves in ``build/model-records``. At each corner the model bench fits the Verilog-A
model to the extracted core and the schematic network, and ``model/sweep.py`` runs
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
   50    -58.0                   -59.4                   -59.1                 
   100   -54.1    -53.4          -56.9    -55.8          -55.7    -54.9        
   200   -49.1                   -52.5                   -50.8                 
   500   -42.5                   -45.7                   -43.8                 
   1000  -38.6    -38.1          -41.2    -41.1          -39.3    -39.7        
   ====  =======  =============  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, tt

   ===============  =======  =======  =======
   % of full scale  range H  range M  range L
   ===============  =======  =======  =======
   10               -72.4    -74.6    -73.3  
   20               -66.3    -68.6    -67.3  
   40               -60.3    -62.7    -61.4  
   60               -56.7    -59.3    -58.1  
   80               -54.1    -56.9    -55.7  
   90               -53.1    -55.9    -54.7  
   100              -52.1    -55.0    -53.8  
   110              -51.2    -54.1    -52.9  
   120              -50.3    -53.2    -52.1  
   ===============  =======  =======  =======

The model's dynamic range at tt is 56.6 dB, with 5 uA peak as the largest input within -40 dBc and 5.23 nA rms of input noise from 10 kHz to 1 MHz.

ss_hot
------

.. table:: THD in dBc at 80% of full scale, ss_hot

   ====  =======  =============  =======  =============  =======  =============
   kHz   H model  H transistors  M model  M transistors  L model  L transistors
   ====  =======  =============  =======  =============  =======  =============
   10    -58.9                   -58.9                   -59.1                 
   20    -58.4                   -58.7                   -58.9                 
   50    -56.0                   -57.8                   -57.6                 
   100   -52.1    -49.8          -55.7    -51.8          -54.9    -51.5        
   200   -47.2                   -51.7                   -50.5                 
   500   -41.0                   -45.3                   -43.6                 
   1000  -37.4    -36.8          -40.8    -39.8          -39.0    -39.8        
   ====  =======  =============  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, ss_hot

   ===============  =======  =======  =======
   % of full scale  range H  range M  range L
   ===============  =======  =======  =======
   10               -70.8    -74.1    -73.4  
   20               -64.8    -68.0    -67.3  
   40               -58.7    -62.0    -61.2  
   60               -55.0    -58.4    -57.6  
   80               -52.1    -55.7    -54.9  
   90               -50.8    -54.4    -53.7  
   100              -49.7    -53.2    -52.4  
   110              -48.7    -52.1    -51.3  
   120              -47.8    -51.2    -50.3  
   ===============  =======  =======  =======

The model's dynamic range at ss_hot is 55.9 dB, with 5 uA peak as the largest input within -40 dBc and 5.66 nA rms of input noise from 10 kHz to 1 MHz.
