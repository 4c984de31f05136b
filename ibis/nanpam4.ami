(nanpam4_tx
    (Description "nanpam4 PAM4 transmitter at 2 GBd: AMI_Init adds the post-cursor tap, -k/32 of the impulse one UI later. The analog model in nanpam4.ibs is taken with the tap off (k = 0), so the tap is counted once.")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init returns the impulse with the tap applied"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value False)
            (Description "the library has no AMI_GetWave"))
        (Modulation (Usage Info) (Type String) (Value "PAM4")
            (Description "four levels a symbol; the PAM4 thresholds belong to the receiver's model"))
    )
    (Model_Specific
        (post_code (Usage In) (Type Integer) (Range 0 0 15)
            (Description "post-cursor code k from the link training: the tap is -k/32 of the main cursor, so a run of one level settles at 1 - k/32 of its first UI"))
    )
)
