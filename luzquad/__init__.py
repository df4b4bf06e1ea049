# luzquad bench figures
