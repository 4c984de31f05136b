* cmdet: the detector alone
xdet a b cmdet
.end
