[[spec]
name = "prbs_errors"
