load monsteer
gds write ../macro/monsteer.gds
lef write ../macro/monsteer.lef -hide
quit -noprompt
